* Function bench measurements, read inside the .control block of benches/function.spice
* after its transient (and of tests/cases/function_*.spice). Needs v(code0..3), v(vdd),
* v(irefv), i(v.xiref.vam), levels as in the bench: the first ends at 5 us, then one every
* 1 us, retiming edges at 100 ns + n x 200 ns. Prints code_errors and iref_err_pct, or,
* where a CODE bit can't be read, nothing but a line saying so.
* linearize makes a new plot on a 1 ns grid, in which all that follows is computed
linearize v(code0) v(code1) v(code2) v(code3) v(vdd) v(irefv) i(v.xiref.vam)
meas tran ipin avg i(v.xiref.vam) from=4u to=35u
let iref_err_pct = 100 * (ipin - v(irefv)[0]) / v(irefv)[0]
let vh = v(vdd)[0] / 2
compose expect values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
let errs = 0
let bad = 0
let j = 0
let nlev = length(expect)
while j < nlev
  let tend = 5u + j * 1u
  let r = 0
  while r < 2
    let tr = tend - 100n - r * 200n + 40n
    let idx = floor(tr / 1n)
    let c = -1
    let c = (v(code0)[idx] gt vh) + 2 * (v(code1)[idx] gt vh) + 4 * (v(code2)[idx] gt vh) + 8 * (v(code3)[idx] gt vh)
    if c < 0
      let bad = 1
    end
    if c ne expect[j]
      let errs = errs + 1
    end
    let ex = expect[j]
    echo "level $&j edge $&r: code $&c, expected $&ex"
    let r = r + 1
  end
  let j = j + 1
end
let code_errors = errs
if bad > 0
  echo "function: a CODE bit could not be read; no figure is printed"
else
  print code_errors iref_err_pct
end
