baseline: the documents' resistor-biased reference beside bmref, both at 3.3 V and 3.0 V from one supply
* The diode is 10 units of nfet_g5v0d10v5, W = 4 um and L = 4 um each: W/L = 10, as the documents' 10/1 device.
* R = (3.3 V - Vgs) / 100 uA at the diode's operating point, tt, 27 C, rounded to three figures (doc/baseline.md).
* One source feeds both circuits. The bench sets it itself, 3.3 V and then 3.0 V, at every corner and not from
* {vdd}, because the figure is the documents' 3.3 V to 3.0 V step. Corners set process and temperature only.
Vdd vdd 0 DC 3.3

* the documents' reference, its current read through Vref
Vref vdd nr 0
R1 nr d 20.5k
XU0 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU1 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU2 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU3 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU4 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU5 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU6 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU7 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU8 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU9 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4

* bmref as in benches/dc.sp. Its nodeset still reads {vdd}, the corner's supply, which only places the solver's
* start: a start for 3.3 V gave the same figures to five digits.
Xdut vdd 0 iout1 iout2 iout3 iout4 0 bmref
Vo1 iout1 0 1.5
Vo2 iout2 0 1.5
Vo3 iout3 0 1.5
Vo4 iout4 0 1.5
.nodeset v(xdut.vbn)=1.1 v(xdut.vcn)=1.9 v(xdut.vbp)={vdd-1.4} v(xdut.vcp)={vdd-1.8} v(xdut.vb)=1.25 v(xdut.vin)=1.0

.control
* A deck run without benches/guard.spice would compare every output with an undefined vector, which ngspice
* takes as false, and so pass a dead output.
if dead_ua > 0
else
  echo "guard_missing: dead_ua is not defined; benches/guard.spice was not loaded"
  quit 1
end

* Each point is solved to tight tolerances, because at the defaults the solver's error is of the size of
* the supply and swing figures.
option reltol=1e-7 abstol=1e-16 vntol=1e-12
set numdgt=9

* every vector is made here, before the first op, so that it lives in the constants plot and keeps its value
* across the two operating points; cur holds bmref's outputs at 3.3 V, then at 3.0 V
let i33_ua = 0
let vgs_v = 0
let i30_ua = 0
let dii_pct = 0
let cur = vector(8)
let out = 0
let number = 0
let dead = 0
let bmref_dii_pct = 0
* guard vectors, made before the first op so that they live in the constants plot
let bias_top = 0
let bias_out = 0
let solve = 0
let false_points = 0

op
* A labelled bias net outside VSS - 0.3 V to VDD + 0.3 V is a false solution, which KCL at NRS forbids. It is
* solved once more by source stepping, and counted where it stays. Source stepping fails at the tolerances above
* and then falls back to a transient op that ends in the zero state, so it runs at looser ones.
let solve = 0
while solve < 2
  let bias_top = v(vdd) + 0.3
  let bias_out = (v(xdut.vbn) lt -0.3) + (v(xdut.vbn) gt bias_top) + (v(xdut.vcn) lt -0.3) + (v(xdut.vcn) gt bias_top)
  let bias_out = bias_out + (v(xdut.vbp) lt -0.3) + (v(xdut.vbp) gt bias_top) + (v(xdut.vcp) lt -0.3) + (v(xdut.vcp) gt bias_top)
  let bias_out = bias_out + (v(xdut.vb) lt -0.3) + (v(xdut.vb) gt bias_top) + (v(xdut.vin) lt -0.3) + (v(xdut.vin) gt bias_top)
  let bias_out = bias_out + (v(xdut.nrs) lt -0.3) + (v(xdut.nrs) gt bias_top) + (v(xdut.nd2) lt -0.3) + (v(xdut.nd2) gt bias_top)
  if bias_out = 0
    break
  end
  echo "false_solution: VDD $&v(vdd) VBN $&v(xdut.vbn) VCN $&v(xdut.vcn) VBP $&v(xdut.vbp) VCP $&v(xdut.vcp) VB $&v(xdut.vb) VIN $&v(xdut.vin) NRS $&v(xdut.nrs) ND2 $&v(xdut.nd2)"
  if solve = 0
    option noopiter gminsteps=0 reltol=1e-5 abstol=1e-14 vntol=1e-10
    op
    option noopiter=0 gminsteps=1 reltol=1e-7 abstol=1e-16 vntol=1e-12
  else
    echo "false_solution_stays: source stepping found no other solution"
    let false_points = false_points + 1
  end
  let solve = solve + 1
end

* sink currents read negative: the guard and the figures take magnitudes
let i33_ua = i(vref) * 1e6
let vgs_v = v(d)
let cur[0] = abs(i(vo1)) * 1e6
let cur[1] = abs(i(vo2)) * 1e6
let cur[2] = abs(i(vo3)) * 1e6
let cur[3] = abs(i(vo4)) * 1e6

alter vdd dc = 3.0
op
* A labelled bias net outside VSS - 0.3 V to VDD + 0.3 V is a false solution, which KCL at NRS forbids. It is
* solved once more by source stepping, and counted where it stays. Source stepping fails at the tolerances above
* and then falls back to a transient op that ends in the zero state, so it runs at looser ones.
let solve = 0
while solve < 2
  let bias_top = v(vdd) + 0.3
  let bias_out = (v(xdut.vbn) lt -0.3) + (v(xdut.vbn) gt bias_top) + (v(xdut.vcn) lt -0.3) + (v(xdut.vcn) gt bias_top)
  let bias_out = bias_out + (v(xdut.vbp) lt -0.3) + (v(xdut.vbp) gt bias_top) + (v(xdut.vcp) lt -0.3) + (v(xdut.vcp) gt bias_top)
  let bias_out = bias_out + (v(xdut.vb) lt -0.3) + (v(xdut.vb) gt bias_top) + (v(xdut.vin) lt -0.3) + (v(xdut.vin) gt bias_top)
  let bias_out = bias_out + (v(xdut.nrs) lt -0.3) + (v(xdut.nrs) gt bias_top) + (v(xdut.nd2) lt -0.3) + (v(xdut.nd2) gt bias_top)
  if bias_out = 0
    break
  end
  echo "false_solution: VDD $&v(vdd) VBN $&v(xdut.vbn) VCN $&v(xdut.vcn) VBP $&v(xdut.vbp) VCP $&v(xdut.vcp) VB $&v(xdut.vb) VIN $&v(xdut.vin) NRS $&v(xdut.nrs) ND2 $&v(xdut.nd2)"
  if solve = 0
    option noopiter gminsteps=0 reltol=1e-5 abstol=1e-14 vntol=1e-10
    op
    option noopiter=0 gminsteps=1 reltol=1e-7 abstol=1e-16 vntol=1e-12
  else
    echo "false_solution_stays: source stepping found no other solution"
    let false_points = false_points + 1
  end
  let solve = solve + 1
end

let i30_ua = i(vref) * 1e6
let cur[4] = abs(i(vo1)) * 1e6
let cur[5] = abs(i(vo2)) * 1e6
let cur[6] = abs(i(vo3)) * 1e6
let cur[7] = abs(i(vo4)) * 1e6

if false_points > 0
  echo "baseline_false: a false solution of bmref stays at 3.3 V or 3.0 V, no figure prints"
else
  let dii_pct = 100 * (i33_ua - i30_ua) / i33_ua
  print i33_ua
  print vgs_v
  print i30_ua
  print dii_pct

  * bmref's change of each output for the same step
  while out < 4
    let number = out + 1
    let dead = (cur[out] lt dead_ua) + (cur[out + 4] lt dead_ua)
    if dead > 0
      echo "baseline_dead: IOUT$&number carries under the guard current at 3.3 V or 3.0 V, its bmref figure is left out"
    else
      let bmref_dii_pct = 100 * (cur[out] - cur[out + 4]) / cur[out]
      print bmref_dii_pct
    end
    let out = out + 1
  end
end
.endc
.end
