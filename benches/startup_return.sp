startup_return: the bmref loop's return curve, a current forced into M1 against the current the PMOS mirror returns
* The loop is broken at M1. The PMOS mirror's output for M1 drives VBNR, which Eret holds at the voltage of VBN,
* so Eret carries the returned current while Iforce alone feeds M1. A DC state of the closed loop is a point where
* the two currents are equal. The study script gives the block its extra port VBNR.
Xdut vdd 0 iout1 iout2 iout3 iout4 vssu vbnr bmref
Vdd vdd 0 {vdd}
Vsu vssu 0 0
Vo1 iout1 0 1.5
Vo2 iout2 0 1.5
Vo3 iout3 0 1.5
Vo4 iout4 0 1.5
Eret vbnr 0 xdut.vbn 0 1
Iforce vdd xdut.vbn dc 1e-9
.nodeset v(xdut.vcn)=1.9 v(xdut.vbp)={vdd-1.4} v(xdut.vcp)={vdd-1.8} v(xdut.vb)=1.25 v(xdut.vin)=1.0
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

* guard vectors, made before the first op so that they live in the constants plot
let bias_top = 0
let bias_out = 0
let solve = 0
let false_points = 0

* forced currents from 1 nA to 316 uA, eight a decade
let points = 44
let k = 0
let forced = 0
let returned = 0
let isu = 0
let before = 0
while k < points
  let forced = 10 ^ (-9 + k / 8)
  alter iforce dc = $&forced
  let before = false_points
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

  * a point that stays false prints no figure
  if false_points > before
    echo "return_false: no figure at $&forced A"
  else
    let forced = forced * 1e6
    let returned = abs(i(eret)) * 1e6
    let isu = abs(i(vsu)) * 1e9
    echo "forced_ua = $&forced"
    echo "returned_ua = $&returned"
    echo "isu_na = $&isu"
  end
  let k = k + 1
end
.endc
.end
