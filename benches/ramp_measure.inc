* Ramp bench measurements, read inside the .control block of benches/ramp.spice after its
* transient (and of tests/cases/ramp_*.spice, which feed known thresholds). Needs the
* vectors v(ph), i(vam), v(irefv), v(vhalf) and v(t0) .. v(t14).
* Prints th0..th14, dnl_lsb, inl_lsb, first_lsb, gain_err_pct, extra_crossings; a threshold
* whose measure fails keeps its sentinel -1, and then nothing is printed but a line saying so.
* sentinels: a failed meas keeps the value it had
let i0 = -1
let i1 = -1
let i2 = -1
let i3 = -1
let i4 = -1
let i5 = -1
let i6 = -1
let i7 = -1
let i8 = -1
let i9 = -1
let i10 = -1
let i11 = -1
let i12 = -1
let i13 = -1
let i14 = -1
meas tran i0 find i(vam) when v(t0)=v(vhalf) rise=1
meas tran i1 find i(vam) when v(t1)=v(vhalf) rise=1
meas tran i2 find i(vam) when v(t2)=v(vhalf) rise=1
meas tran i3 find i(vam) when v(t3)=v(vhalf) rise=1
meas tran i4 find i(vam) when v(t4)=v(vhalf) rise=1
meas tran i5 find i(vam) when v(t5)=v(vhalf) rise=1
meas tran i6 find i(vam) when v(t6)=v(vhalf) rise=1
meas tran i7 find i(vam) when v(t7)=v(vhalf) rise=1
meas tran i8 find i(vam) when v(t8)=v(vhalf) rise=1
meas tran i9 find i(vam) when v(t9)=v(vhalf) rise=1
meas tran i10 find i(vam) when v(t10)=v(vhalf) rise=1
meas tran i11 find i(vam) when v(t11)=v(vhalf) rise=1
meas tran i12 find i(vam) when v(t12)=v(vhalf) rise=1
meas tran i13 find i(vam) when v(t13)=v(vhalf) rise=1
meas tran i14 find i(vam) when v(t14)=v(vhalf) rise=1
compose th values $&i0 $&i1 $&i2 $&i3 $&i4 $&i5 $&i6 $&i7 $&i8 $&i9 $&i10 $&i11 $&i12 $&i13 $&i14
let th = th / v(irefv)[0]
let lsbfit = (th[14] - th[0]) / 14
let dnl = (th[1,14] - th[0,13]) / lsbfit - 1
let kk = vector(15)
let inl = (th - th[0]) / lsbfit - kk
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs(inl))
let first_lsb = th[0]
let th0 = th[0]
let th1 = th[1]
let th2 = th[2]
let th3 = th[3]
let th4 = th[4]
let th5 = th[5]
let th6 = th[6]
let th7 = th[7]
let th8 = th[8]
let th9 = th[9]
let th10 = th[10]
let th11 = th[11]
let th12 = th[12]
let th13 = th[13]
let th14 = th[14]
let gain_err_pct = 100 * (lsbfit - 1)
let extra = 0
let n = length(v(ph))
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let up = v(t$k) gt v(vhalf)
  let extra = extra + floor(mean(abs(up[1,n-1] - up[0,n-2])) * (n - 1) + 0.5) - 1
end
let extra_crossings = extra
if vecmin(th) < 0
  echo "ramp: a threshold was never crossed; no figure is printed"
else
print th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14
print dnl_lsb inl_lsb first_lsb gain_err_pct extra_crossings
end
