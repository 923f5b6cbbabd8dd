rout: output resistance of each bmref output, delta V over delta I for Vout from 1.45 V to 1.55 V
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

* A 100 mV step moves a 10 uA output of some 500 MOhm by 0.2 nA, two parts in 1e5, so the operating points are
* solved to far tighter tolerances than the defaults.
option reltol=1e-7 abstol=1e-16 vntol=1e-12

* one output at a time, the others held at 1.5 V; point 2n sets output n + 1 to 1.45 V and point 2n + 1 to 1.55 V
let low = vector(4)
let high = vector(4)
let point = 0
let out = 0
let number = 0
let vout = 0
let current = 0
let rout = 0
* guard vectors, made before the first op so that they live in the constants plot
let bias_top = 0
let bias_out = 0
let solve = 0
let false_points = 0

while point < 8
  let out = floor(point / 2)
  let number = out + 1
  let vout = 1.45 + 0.1 * (point - 2 * out)
  alter vo$&number = $&vout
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

  let current = abs(i(vo$&number))
  if point = 2 * out
    let low[out] = current
  else
    let high[out] = current
    alter vo$&number = 1.5
  end
  let point = point + 1
end

* figure of each output
let out = 0
while out < 4
  let number = out + 1
  let current = low[out] * 1e6
  if high[out] < low[out]
    let current = high[out] * 1e6
  end
  if false_points > 0
    let rout = 0
  else
    if current < dead_ua
      echo "rout_dead: IOUT$&number carries under the guard current, its figure prints 0"
      let rout = 0
    else
      if high[out] = low[out]
        echo "rout_unresolved: IOUT$&number carries the same current at 1.45 V and 1.55 V"
        quit 1
      end
      let rout = 0.1 / (high[out] - low[out]) / 1e6
    end
  end
  echo "rout_mohm = $&rout"
  let out = out + 1
end
.endc
.end
