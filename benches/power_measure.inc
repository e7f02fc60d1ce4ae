* Power bench measurement, read inside the .control block of benches/power.spice after
* its transient (and of tests/cases/power_*.spice). Needs i(vdd), v(vdd), v(iref) and
* v(irefv); averages over 2..4 us. p_mw = -VDD x avg(i(VDD)) + V(IREF) x I_REF (R8).
* sentinels: a failed meas keeps the value it had
let ivdd = 1
let viref = -1
meas tran ivdd avg i(vdd) from=2u to=4u
meas tran viref avg v(iref) from=2u to=4u
let p_mw = 1000 * (-v(vdd)[0] * ivdd + viref * v(irefv)[0])
if ivdd > 0 or viref < 0
  echo "power: a supply or pin average failed; no figure is printed"
else
  print p_mw
end
