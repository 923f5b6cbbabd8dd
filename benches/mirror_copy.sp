mirror_copy: copy error and output resistance of the ratioed mirror dm_mirror_n_2x8_cc_r2_d2 (2:8 units, ratio 4)
* Measures, by operating points on the cell that signoff supplies (extracted) at each corner,
* with 5 uA forced into the diode D0 by the bench's current source:
* copy_err_pct: the D1 current at D1 = 1.5 V against 4 x 5 uA (the error of unequal drain voltages);
* rout_mohm: the D1 output resistance, 0.2 V over the D1 current change from 1.4 V to 1.6 V;
* vgs_v: the D0 (diode) voltage.
Xdut d0 d1 0 0 dm_mirror_n_2x8_cc_r2_d2
Iref 0 d0 DC 5u
Vd1 d1 0 DC 1.5
.control
op
let i15 = -i(vd1)
let err = 100 * (i15 / (4 * 5e-6) - 1)
let vg = v(d0)
echo "copy_err_pct = $&err"
echo "vgs_v = $&vg"
alter vd1 dc = 1.4
op
let ia = -i(vd1)
set ia_text = "$&ia"
alter vd1 dc = 1.6
op
let ib = -i(vd1)
let rout = 0.2 / (ib - $ia_text) / 1e6
echo "rout_mohm = $&rout"
.endc
.end
