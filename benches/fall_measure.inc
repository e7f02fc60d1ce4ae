* Fall bench measurements, read inside the .control block of benches/fall.spice after its
* transient (and of tests/cases/fall_*.spice, which feed known waveforms). Needs the vectors
* s_ph (photocurrent, LSB: 1, then a step down to 0.25), s_t0 (T[0]), s_vh (VDD/2) and s_y0
* (Y[0], copy 0's drain). The step's start is where s_ph leaves 1 LSB (falls through 0.95).
* Prints y0_swing_v (Y[0]'s max minus min from the step's start to the end of the run) and
* fall_ns (from the step's start to T[0]'s first fall through VDD/2 after it). fall_ns only
* where T[0] was high at the step and then fell; a line says why it is not printed. A missing
* input (no step, no T[0], no Y[0]) prints no figure, only the refusal line.
* sentinels: a failed meas keeps the value it had
let tstep = -1
let t0pre = -1
let y0max = -1e30
let y0min = 1e30
let tfall = -1
meas tran tstep when s_ph=0.95 fall=1
if tstep > 0
  meas tran t0pre find s_t0 at=$&tstep
  meas tran y0max max s_y0 from=$&tstep
  meas tran y0min min s_y0 from=$&tstep
end
if tstep < 0 or t0pre < 0 or y0max < y0min
  echo "fall: the step, T[0] or Y[0] is missing; no figure is printed"
else
  let y0_swing_v = y0max - y0min
  print y0_swing_v
  let vh = s_vh[0]
  if t0pre > vh
    meas tran tfall when s_t0=s_vh fall=1 td=$&tstep
    if tfall > 0
      let fall_ns = (tfall - tstep) / 1n
      print fall_ns
    else
      echo "fall_ns not printed: T[0] did not fall after the step (comparator 0 not released by the run's end)"
    end
  else
    echo "fall_ns not printed: T[0] was not high at the step"
  end
end
