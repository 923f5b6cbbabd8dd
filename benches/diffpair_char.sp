diffpair_char: gm and operating point of the differential pair dm_diffpair_n_2x2_cc_r2_d1 at a tail current of 10 uA
* On the cell that signoff supplies (extracted): 10 uA drawn from S by the bench's current source, both inputs at
* 1.5 V, DP and DN held at 2.0 V. gm = d(I_DP - I_DN) / d(V_INP - V_INN) from operating points at +-10 mV.
* Where either side carries under 1 uA the bench prints diffpair_dead and no gm_us.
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
let idp_ua = idp * 1e6
let idn_ua = idn * 1e6
let vs = v(s)
echo "id_ua = $&idp_ua"
echo "id_ua = $&idn_ua"
echo "vs_v = $&vs"
if idp < 1e-6 | idn < 1e-6
  echo "diffpair_dead: DP or DN carries under 1 uA; no gm_us"
else
  * each analysis starts a new plot, so a current kept for later is copied as text
  alter vinp dc = 1.505
  alter vinn dc = 1.495
  op
  let dip = i(vdn) - i(vdp)
  set dip_text = "$&dip"
  alter vinp dc = 1.495
  alter vinn dc = 1.505
  op
  let din = i(vdn) - i(vdp)
  let gm = ($dip_text - din) / 0.02 * 1e6
  echo "gm_us = $&gm"
end
.endc
.end
