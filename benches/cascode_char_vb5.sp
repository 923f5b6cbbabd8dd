cascode_char_vb5: output current, output resistance and minimum output voltage of the wide-swing cascode mirror dm_cascode_n_2x8_vb1s5_id_r1_d1 (Vb diode (W/L)/5)
* The same measurement as benches/cascode_char.sp, on the case whose Vb diode is (W/L)/5 ("in practice 1/5").
* Measures, by operating points and one dc sweep on the cell that signoff supplies (extracted) at each corner,
* with 2.5 uA forced into IIN (the 2-unit reference branch) and 1.25 uA, the current of one unit, forced into IB
* (the Vb diode, one string of 5 series units) by the bench's current sources; OUT1 held by Vout; S and B at 0 V:
* iout_ua: the OUT1 current at Vout = 1.5 V (4 x 2.5 uA = 10 uA by the unit ratio 8:2);
* rout_mohm: the OUT1 output resistance, 0.1 V over the OUT1 current change from Vout = 1.45 V to 1.55 V;
* vmin_v: the lowest Vout of a dc sweep from 1.5 V down to 0 V in 5 mV steps at which every point from 1.5 V down
*   to it is within 1 % of the OUT1 current at 1.5 V;
* vb_v: the IB (Vb, cascode gate) voltage, vin_v: the IIN (bottom gate) voltage, vx_v: the inner net X1 (output
*   bottom drain, output cascode source), all at Vout = 1.5 V.
* Where OUT1 carries under 5 uA at 1.5 V the run prints cascode_dead and no rout_mohm or vmin_v,
* so the run fails as unmeasured.
Xdut iin ib out1 0 0 dm_cascode_n_2x8_vb1s5_id_r1_d1
Iin 0 iin DC 2.5u
Iib 0 ib DC 1.25u
Vout out1 0 DC 1.5
.control
op
let i15 = -i(vout)
let i15u = i15 * 1e6
let vbv = v(ib)
let vinv = v(iin)
let vxv = v(xdut.x1)
set i15_text = "$&i15"
echo "iout_ua = $&i15u"
echo "vb_v = $&vbv"
echo "vin_v = $&vinv"
echo "vx_v = $&vxv"
if i15 < 5e-6
  echo "cascode_dead: OUT1 carries under 5 uA at 1.5 V; no rout_mohm and no vmin_v"
else
  alter vout dc = 1.45
  op
  let i145 = -i(vout)
  set i145_text = "$&i145"
  alter vout dc = 1.55
  op
  let i155 = -i(vout)
  let rout = 0.1 / (i155 - $i145_text) / 1e6
  echo "rout_mohm = $&rout"
  dc vout 1.5 0 -0.005
  let iref = $i15_text
  let vsw = v(out1)
  let isw = -i(vout)
  let n = length(vsw)
  let k = 0
  let vmin = vsw[0]
  while k < n
    let dev = abs(isw[k] - iref) / iref
    if dev > 0.01
      break
    end
    let vmin = vsw[k]
    let k = k + 1
  end
  echo "vmin_v = $&vmin"
end
.endc
.end
