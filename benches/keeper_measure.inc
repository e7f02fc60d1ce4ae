* Keeper bench measurement (R18), read inside the .control block of benches/keeper.spice after
* its transient (and of tests/cases/keeper_*.spice). Needs v(t0) .. v(t14), v(vhalf),
* v(irefv) (the set I_REF) and the vectors ik0 .. ik14 (each keeper's current, into its drain).
* At the first rise of T[k] through VDD/2, keeper k's current over its group's, (2k+1) I_REF/2,
* in per cent: keeper_pct_k; keeper_pct_max is the largest. A threshold never crossed leaves
* its sentinel -1 and then nothing is printed but a line saying so.
let iref_set = v(irefv)[0]
let kmin = 1
let kmax = -1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let ikt$k = -1
  let tt$k = -1
  meas tran tt$k when v(t$k)=v(vhalf) rise=1
  if tt$k > 0
    meas tran ikt$k find ik$k at=tt$k
    let keeper_pct_$k = 100 * ikt$k / ((2 * $k + 1) * iref_set / 2)
    if keeper_pct_$k > kmax
      let kmax = keeper_pct_$k
    end
  else
    let kmin = -1
  end
end
if kmin < 0
  echo "keeper: a threshold was never crossed; no figure is printed"
else
  let keeper_pct_max = kmax
  print keeper_pct_0 keeper_pct_1 keeper_pct_2 keeper_pct_3 keeper_pct_4 keeper_pct_5 keeper_pct_6
  print keeper_pct_7 keeper_pct_8 keeper_pct_9 keeper_pct_10 keeper_pct_11 keeper_pct_12
  print keeper_pct_13 keeper_pct_14 keeper_pct_max
end
