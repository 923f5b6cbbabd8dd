psrr: supply rejection of each bmref output current at 10 kHz, relative ripple of VDD over relative ripple of Iout
Xdut vdd 0 iout1 iout2 iout3 iout4 0 bmref
Vdd vdd 0 dc {vdd} ac 1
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

* every vector is made before the first analysis, so that it lives in the constants plot
let supply = 0
let bias = vector(4)
let ripple = vector(4)
let out = 0
let number = 0
let psrr = 0
* guard vectors, made before the first op so that they live in the constants plot
let bias_top = 0
let bias_out = 0
let solve = 0
let false_points = 0

* solved to the tolerances of the other bmref benches, which the false-solution guard restores after a re-solve
option reltol=1e-7 abstol=1e-16 vntol=1e-12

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

let supply = v(vdd)
let bias[0] = abs(i(vo1))
let bias[1] = abs(i(vo2))
let bias[2] = abs(i(vo3))
let bias[3] = abs(i(vo4))
* The ac analysis solves its own operating point, so it takes the route of the op that the guard kept.
if solve = 1
  option noopiter gminsteps=0 reltol=1e-5 abstol=1e-14 vntol=1e-10
end
ac lin 1 10k 10k
let ripple[0] = mag(i(vo1))
let ripple[1] = mag(i(vo2))
let ripple[2] = mag(i(vo3))
let ripple[3] = mag(i(vo4))

* figure of each output; a dead output prints no figure
while out < 4
  let number = out + 1
  if false_points > 0
    echo "psrr_false: IOUT$&number stays in a false solution, no figure"
  else
    if bias[out] * 1e6 < dead_ua
      echo "psrr_dead: IOUT$&number carries under the guard current, no figure"
    else
      if ripple[out] = 0
        echo "psrr_unresolved: IOUT$&number carries no ripple, no figure"
      else
        let psrr = 20 * log10((1 / supply) / (ripple[out] / bias[out]))
        echo "psrr_10k_db = $&psrr"
      end
    end
  end
  let out = out + 1
end
.endc
.end
