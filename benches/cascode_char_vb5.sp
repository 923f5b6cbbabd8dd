cascode_char_vb5: iout, rout and vmin of the wide-swing cascode mirror dm_cascode_n_2x8_vb1s5_id_r1_d1, Vb diode (W/L)/5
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
echo "iout_ua = $&i15u"
echo "vb_v = $&vbv"
echo "vin_v = $&vinv"
echo "vx_v = $&vxv"
if i15 < 5e-6
  echo "cascode_dead: OUT1 carries under 5 uA at 1.5 V; no rout_mohm and no vmin_v"
else
  * each analysis starts a new plot, so a current kept for later is copied as text
  alter vout dc = 1.45
  op
  let i145 = -i(vout)
  set i145_text = "$&i145"
  alter vout dc = 1.55
  op
  let i155 = -i(vout)
  let rout = 0.1 / (i155 - $i145_text) / 1e6
  echo "rout_mohm = $&rout"

  * vmin search, down from 1.5 V
  dc vout 1.5 0 -0.005
  let vsw = v(out1)
  let isw = -i(vout)
  let n = length(vsw)
  let k = 1
  while k < n
    if abs(isw[k] - isw[0]) > 0.01 * isw[0]
      break
    end
    let k = k + 1
  end
  if k < n
    let vmin = vsw[k - 1]
    echo "vmin_v = $&vmin"
  else
    echo "vmin_unresolved: OUT1 holds 1 % down to the end of the sweep at 0 V; no vmin_v"
  end
end
.endc
.end
