* Climb bench measurements, read inside the .control block of benches/climb.spice after its
* transient (and of tests/cases/climb_*.spice). Needs v(code0..3) and v(vdd); retiming edges
* at 100 ns + n x 200 ns; the input's levels as in the bench: 0 LSB to 2.35 us, 12 to
* 2.95 us, 13 to 3.55 us, 14 to 5.15 us, 15.25 to 5.75 us, 14 to 7.35 us. The code is read
* 40 ns after each edge from 1.9 us (RST_N rises at 1 us; the third edge after it is the
* first that carries an input) but the first edge after each change: 23 edges. Prints
* code_errors, or, where a CODE bit can't be read, nothing but a line saying so.
* linearize makes a new plot on a 1 ns grid, in which all that follows is computed
linearize v(code0) v(code1) v(code2) v(code3) v(vdd)
let vh = v(vdd)[0] / 2
* edge times (ns) and the code each must read
compose tedge values 1900 2100 2300 2700 2900 3300 3500 3900 4100 4300 4500 4700 4900 5100 5500 5700 6100 6300 6500 6700 6900 7100 7300
compose expect values 0 0 0 12 12 13 13 14 14 14 14 14 14 14 15 15 14 14 14 14 14 14 14
let errs = 0
let bad = 0
let j = 0
let n = length(tedge)
while j < n
  let idx = floor(tedge[j] + 40)
  let c = -1
  let c = (v(code0)[idx] gt vh) + 2 * (v(code1)[idx] gt vh) + 4 * (v(code2)[idx] gt vh) + 8 * (v(code3)[idx] gt vh)
  if c < 0
    let bad = 1
  end
  if c ne expect[j]
    let errs = errs + 1
  end
  let te = tedge[j]
  let ex = expect[j]
  echo "edge $&te ns: code $&c, expected $&ex"
  let j = j + 1
end
let code_errors = errs
if bad > 0
  echo "climb: a CODE bit could not be read; no figure is printed"
else
  print code_errors
end
