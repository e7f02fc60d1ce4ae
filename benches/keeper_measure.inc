* Keeper bench measurement (R18, R28), read inside the .control block of benches/keeper.spice
* after its transient (and of tests/cases/keeper_*.spice). Needs v(t0) .. v(t14), v(vhalf),
* v(irefv) (the set I_REF), and the vectors ik0 .. ik14 (each keeper's current, into its
* drain), ih0 .. ih14 (each high clamp's current, out of its drain), s_c0 .. s_c14 (C[k]),
* s_x0 .. s_x14 (X[k]), s_y0 .. s_y14 (Y[k]), s_vdmc0 .. s_vdmc14 (Vdsat of the sink cascode
* MC[k]), s_vdcc0 .. s_vdcc14 (Vdsat of the copy cascode CC[k], either sign), s_iin (the pin
* current), b_xr, b_vk, b_vm, b_vh (the bias lines XR, VK, VM, VH) and t_dark (a time with
* the input dark: the ramp's start).
* At the first rise of T[k] through VDD/2 (comparator k's trip):
*   keeper_pct_k   keeper k's current over its group's, (2k+1) I_REF/2, in per cent;
*                  keeper_pct_max the largest
*   clamp_lsb_k    clamp k's current in LSB (of the set I_REF); clamp_lsb_max the largest
*   sink_edge_v    the highest over k of X[k] + Vdsat(MC[k]) (C[k] must stay above it)
*   copy_edge_v    the lowest over k of Y[k] - |Vdsat(CC[k])| (C[k] must stay below it)
* At comparator 7's trip: xr_v, vk_v, vm_v, vh_v (XR, VK, VM, VH).
* k_min_v: the lowest C[k] over k at t_dark (every group's largest deficit: the keep level K).
* h_max_v: the highest C[k] over k where the pin current first reaches comparator k's trip
* current plus 0.5 LSB (the clamp level H at a 0.5 LSB surplus).
* A threshold never crossed leaves its sentinel -1 and then nothing is printed but a line
* saying so. An input of one group of figures that is missing (or a surplus point that the
* ramp never reaches) leaves that group unprinted, with a line saying which.
* sentinels: a failed meas keeps the value it had; 1e30 marks a value never read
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
  * the clamps' currents at their trips
  let cbad = 0
  let cmax = -1e30
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let iht$k = 1e30
    meas tran iht$k find ih$k at=tt$k
    if iht$k > 1e29
      let cbad = 1
    else
      let clamp_lsb_$k = iht$k / iref_set
      if clamp_lsb_$k > cmax
        let cmax = clamp_lsb_$k
      end
    end
  end
  if cbad > 0
    echo "clamp: a clamp current could not be read; no clamp figure is printed"
  else
    let clamp_lsb_max = cmax
    print clamp_lsb_0 clamp_lsb_1 clamp_lsb_2 clamp_lsb_3 clamp_lsb_4 clamp_lsb_5 clamp_lsb_6
    print clamp_lsb_7 clamp_lsb_8 clamp_lsb_9 clamp_lsb_10 clamp_lsb_11 clamp_lsb_12
    print clamp_lsb_13 clamp_lsb_14 clamp_lsb_max
  end
  * the bias lines at comparator 7's trip
  let m_xr = 1e30
  let m_vk = 1e30
  let m_vm = 1e30
  let m_vh = 1e30
  meas tran m_xr find b_xr at=tt7
  meas tran m_vk find b_vk at=tt7
  meas tran m_vm find b_vm at=tt7
  meas tran m_vh find b_vh at=tt7
  if m_xr > 1e29 or m_vk > 1e29 or m_vm > 1e29 or m_vh > 1e29
    echo "levels: XR, VK, VM or VH could not be read; no bias level is printed"
  else
    let xr_v = m_xr
    let vk_v = m_vk
    let vm_v = m_vm
    let vh_v = m_vh
    print xr_v vk_v vm_v vh_v
  end
  * K: the lowest C[k] in the dark
  let kbad = 0
  let klow = 1e30
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let ck$k = 1e30
    meas tran ck$k find s_c$k at=t_dark
    if ck$k > 1e29
      let kbad = 1
    end
    if ck$k < klow
      let klow = ck$k
    end
  end
  if kbad > 0
    echo "k_min_v not printed: a C[k] in the dark could not be read"
  else
    let k_min_v = klow
    print k_min_v
  end
  * H: the highest C[k] with the pin current 0.5 LSB above comparator k's trip
  let hbad = 0
  let hhigh = -1e30
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let iat = 1e30
    let th = -1
    let ch = 1e30
    let ttk = tt$k
    meas tran iat find s_iin at=$&ttk
    if iat < 1e29
      let lvl = iat + 0.5 * iref_set
      meas tran th when s_iin=$&lvl rise=1 td=$&ttk
      if th > 0
        meas tran ch find s_c$k at=$&th
      end
    end
    if ch > 1e29
      let hbad = 1
    else
      if ch > hhigh
        let hhigh = ch
      end
    end
  end
  if hbad > 0
    echo "h_max_v not printed: the pin current or a C[k] could not be read 0.5 LSB above a trip"
  else
    let h_max_v = hhigh
    print h_max_v
  end
  * both cascodes' saturation edges at each comparator's trip
  let ebad = 0
  let shigh = -1e30
  let clow = 1e30
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let ex = 1e30
    let emc = 1e30
    let ey = 1e30
    let ecc = 1e30
    meas tran ex find s_x$k at=tt$k
    meas tran emc find s_vdmc$k at=tt$k
    meas tran ey find s_y$k at=tt$k
    meas tran ecc find s_vdcc$k at=tt$k
    if ex > 1e29 or emc > 1e29 or ey > 1e29 or ecc > 1e29
      let ebad = 1
    else
      if ex + emc > shigh
        let shigh = ex + emc
      end
      if ey - abs(ecc) < clow
        let clow = ey - abs(ecc)
      end
    end
  end
  if ebad > 0
    echo "sink_edge_v and copy_edge_v not printed: an X[k], Y[k] or Vdsat could not be read"
  else
    let sink_edge_v = shigh
    let copy_edge_v = clow
    print sink_edge_v copy_edge_v
  end
end
