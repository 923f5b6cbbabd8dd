mirror_mc: mismatch between two outputs of the ratioed mirror dm_mirror_n_4x8x8x8x8_cc_r2_d1 (4:8:8:8:8 units)
* Measures, by one operating point per Monte Carlo sample (signoff sets the seed and the mismatch), on the cell
* that signoff supplies (extracted): 5 uA forced into the diode D0 by the bench's current source, outputs D1 to D4
* held at 1.5 V; dii_pct = 100 (I1 - I4) / mean(I1, I4), the figure of the block's row 5 between two outputs.
* A dead sample prints no figure: where I1 or I4 is under 5 uA the run prints dii_dead instead of dii_pct,
* so the sample fails as unmeasured and can never add a 0 or a 100 to the statistic.
Xdut d0 d1 d2 d3 d4 0 0 dm_mirror_n_4x8x8x8x8_cc_r2_d1
Iref 0 d0 DC 5u
Vd1 d1 0 DC 1.5
Vd2 d2 0 DC 1.5
Vd3 d3 0 DC 1.5
Vd4 d4 0 DC 1.5
.control
op
let i1 = -i(vd1)
let i4 = -i(vd4)
let dii = 100 * (i1 - i4) / ((i1 + i4) / 2)
let i1u = i1 * 1e6
echo "i1_ua = $&i1u"
if i1 < 5e-6 | i4 < 5e-6
  echo "dii_dead: an output carries under 5 uA"
else
  echo "dii_pct = $&dii"
end
.endc
.end
