supply_sweep: output 1 current of bmref at 61 operating points of VDD from 3.0 V to 3.6 V at Vout = 1.5 V
Xdut vdd 0 iout1 iout2 iout3 iout4 0 bmref
Vdd vdd 0 {vdd}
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
set numdgt=10

* every vector is made before the first op, so that it lives in the constants plot and keeps its value across
* the operating points
let points = 61
let k = 0
let supply = 0
let stays = 0
let vdd_v = 0
let iout_ua = 0
let bias_top = 0
let bias_out = 0
let solve = 0
let false_points = 0

* Each step of 10 mV is its own operating point from the nodeset. One continuous dc sweep carried a false
* solution of the solver on from point to point, some 150 uA at ss_hot_rlow from 3.25 V to 3.28 V.
while k < points
  let supply = 3.0 + 0.01 * k
  alter vdd = $&supply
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

  if false_points > stays
    echo "sweep_false: IOUT1 stays in a false solution at VDD $&supply V, no figure"
    let stays = false_points
  else
    let iout_ua = abs(i(vo1)) * 1e6
    if iout_ua < dead_ua
      echo "sweep_dead: IOUT1 carries under the guard current at VDD $&supply V, no figure"
    else
      * The solved VDD is printed, so that an alter that did not take shows as a sweep that stands still.
      let vdd_v = v(vdd)
      print vdd_v
      print iout_ua
    end
  end
  let k = k + 1
end
.endc
.end
