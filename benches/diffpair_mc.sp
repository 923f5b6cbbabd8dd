diffpair_mc: input offset voltage of the differential pair dm_diffpair_n_2x2_cc_r2_d1 at a tail current of 10 uA
* One Monte Carlo sample per run (signoff sets the seed and the mismatch), on the cell that signoff supplies
* (extracted): 10 uA drawn from S, inputs about 1.5 V, DP and DN held at 2.0 V. vos_mv is V_INP - V_INN at which DP
* and DN carry equal currents, found by at most four secant steps from -5 mV and +5 mV.
* A dead sample prints no figure: where either side carries under 1 uA the run prints diffpair_dead. A search that
* leaves more than 1 pA between the two sides prints vos_unresolved and no vos_mv.
Xdut inp inn dp dn s 0 dm_diffpair_n_2x2_cc_r2_d1
Itail s 0 DC 10u
Vinp inp 0 DC 1.5
Vinn inn 0 DC 1.5
Vdp dp 0 DC 2.0
Vdn dn 0 DC 2.0
.control
set num_threads=1
op
let idp = -i(vdp)
let idn = -i(vdn)
if idp < 1e-6 | idn < 1e-6
  echo "diffpair_dead: DP or DN carries under 1 uA; no vos_mv"
else
  * each analysis starts a new plot, so values kept across analyses are text variables
  set xa = -0.005
  set xb = 0.005
  let vp = 1.5 + $xa / 2
  let vn = 1.5 - $xa / 2
  alter vinp dc = vp
  alter vinn dc = vn
  op
  let di = i(vdn) - i(vdp)
  set fa = "$&di"
  let vp = 1.5 + $xb / 2
  let vn = 1.5 - $xb / 2
  alter vinp dc = vp
  alter vinn dc = vn
  op
  let di = i(vdn) - i(vdp)
  set fb = "$&di"
  * a step is taken only while the sides stand more than 0.1 pA apart, and never across a flat stretch
  repeat 4
    let res = abs($fb)
    let den = abs($fb - $fa)
    if res > 1e-13 and den > 0
      let x = $xb - $fb * ($xb - $xa) / ($fb - $fa)
      set xa = "$xb"
      set fa = "$fb"
      set xb = "$&x"
      let vp = 1.5 + x / 2
      let vn = 1.5 - x / 2
      alter vinp dc = vp
      alter vinn dc = vn
      op
      let di = i(vdn) - i(vdp)
      set fb = "$&di"
    end
  end
  let vos = $xb * 1e3
  let res = abs($fb)
  if res > 1e-12
    echo "vos_unresolved: $&res A between DP and DN after the search; no vos_mv"
  else
    echo "vos_mv = $&vos"
  end
end
.endc
.end
