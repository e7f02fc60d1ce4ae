* First-transition measurement, read inside the .control block of benches/first.spice after
* its transient (and of tests/cases/first_*.spice). Needs i(vam) (the current into the ANODE
* pin), v(irefv) (the set I_REF), v(t0) and v(vhalf). first_lsb = i(vam) at the first rise of
* T0 through VDD/2, over I_REF. Nothing is printed if T0 never rises.
let i0 = -1
meas tran i0 find i(vam) when v(t0)=v(vhalf) rise=1
if i0 < 0
  echo "first: T0 never rose; no figure is printed"
else
  let first_lsb = i0 / v(irefv)[0]
  print first_lsb
end
