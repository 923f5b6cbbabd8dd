startup: each bmref output's settling after a supply ramp from 0 V, and the start-up's current through VSSU
Xdut vdd 0 iout1 iout2 iout3 iout4 vssu bmref
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vsu vssu 0 0
Iself vssu 0 0
Vo1 iout1 0 1.5
Vo2 iout2 0 1.5
Vo3 iout3 0 1.5
Vo4 iout4 0 1.5
.nodeset v(xdut.vbn)=1.1 v(xdut.vcn)=1.9 v(xdut.vbp)={vdd-1.4} v(xdut.vcp)={vdd-1.8} v(xdut.vb)=1.25 v(xdut.vin)=1.0
* ngspice starts a transient run with uic from the nodesets, so the labelled nets are set to 0 V for the ramp as
* every other node is. The reference operating point is not touched by it.
.ic v(xdut.vbn)=0 v(xdut.vcn)=0 v(xdut.vbp)=0 v(xdut.vcp)=0 v(xdut.vb)=0 v(xdut.vin)=0
.csparam tramp_s = {tramp}
* Trapezoidal integration rang on the source currents and once decided the race, so the transient uses gear.
.option method=gear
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

* every other vector of the script, for the same reason
let span_us = 200
let tstop = tramp_s + span_us * 1e-6
let tmax = tramp_s / 100
if tmax > 0.5e-6
  let tmax = 0.5e-6
end
let reference = vector(4)
let final = vector(4)
let isu_dc = 0
let isu_signed = 0
let isu_end = 0
let isu = 0
let selftest = 0
let out = 0
let number = 0
let last = 0
let tend = 0
let late = 0
let final_false = 0
let top_end = 0
let end_vbn = 0
let end_vcn = 0
let end_vbp = 0
let end_vcp = 0
let end_vb = 0
let end_vin = 0
let end_nrs = 0
let end_nd2 = 0
let value = 0

* reference: the DC operating point from the start-up nodeset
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

* sink currents read negative, and the reference keeps its sign
let reference[0] = i(vo1)
let reference[1] = i(vo2)
let reference[2] = i(vo3)
let reference[3] = i(vo4)
let isu_signed = i(vsu)
let isu_dc = abs(isu_signed)

* self-test of the VSSU reading: 1 uA more drawn from VSSU must read 1000 nA more within 1 %
alter iself dc = 1e-6
op
let selftest = abs(i(vsu) - isu_signed) * 1e9
alter iself dc = 0
echo "selftest_na = $&selftest"
if abs(selftest - 1000) > 10
  echo "startup_selftest: VSSU reads $&selftest nA with 1 uA drawn from it, 1000 nA within 1 % due"
  quit 1
end

* The ramp from 0 V, every node at 0 V at the start. The time step is held at tramp / 100 and at most 0.5 us.
* At reltol 1e-3 a 10 us ramp once ended in a false high-current state that a finer step does not reach.
option reltol=1e-4 abstol=1e-12 vntol=1e-6
tran $&tmax $&tstop 0 $&tmax uic

* A run that ngspice stops early prints no figure, so that it is never read as a dead start-up.
let last = length(time) - 1
let tend = time[last]
if tend < tstop * (1 - 1e-9)
  echo "startup_stopped: the run ended at $&tend s, before tramp + 200 us"
  quit 1
end

* The last sample is judged by the false-solution window, and NRS never below VSS.
let top_end = v(vdd)[last] + 0.3
let end_vbn = v(xdut.vbn)[last]
let end_vcn = v(xdut.vcn)[last]
let end_vbp = v(xdut.vbp)[last]
let end_vcp = v(xdut.vcp)[last]
let end_vb = v(xdut.vb)[last]
let end_vin = v(xdut.vin)[last]
let end_nrs = v(xdut.nrs)[last]
let end_nd2 = v(xdut.nd2)[last]
let final_false = (end_vbn lt -0.3) + (end_vbn gt top_end) + (end_vcn lt -0.3) + (end_vcn gt top_end)
let final_false = final_false + (end_vbp lt -0.3) + (end_vbp gt top_end) + (end_vcp lt -0.3) + (end_vcp gt top_end)
let final_false = final_false + (end_vb lt -0.3) + (end_vb gt top_end) + (end_vin lt -0.3) + (end_vin gt top_end)
let final_false = final_false + (end_nrs lt 0) + (end_nrs gt top_end) + (end_nd2 lt -0.3) + (end_nd2 gt top_end)
if final_false > 0
  echo "startup_false: the run ends with VBN $&end_vbn VCN $&end_vcn VBP $&end_vbp VCP $&end_vcp VB $&end_vb VIN $&end_vin NRS $&end_nrs ND2 $&end_nd2"
end
let final[0] = i(vo1)[last]
let final[1] = i(vo2)[last]
let final[2] = i(vo3)[last]
let final[3] = i(vo4)[last]
let isu_end = abs(i(vsu)[last])

* t90 of each output: the time after the ramp of the last sample under 90 % of its reference, compared by
* magnitude; 0 where there is none, and the span plus 1000 us where the run does not end at its reference
while out < 4
  let number = out + 1
  let late = 0
  if false_points + final_false > 0
    let late = 1
  end
  if abs(reference[out]) * 1e6 < dead_ua
    echo "startup_dead: IOUT$&number carries under the guard current in the reference operating point"
    let late = 1
  end
  if abs(final[out]) * 1e6 < dead_ua
    echo "startup_dead: IOUT$&number carries under the guard current at the end of the run"
    let late = 1
  end
  if abs(final[out] - reference[out]) > 0.1 * abs(reference[out])
    echo "startup_off: IOUT$&number ends the run more than 10 % from its reference"
    let late = 1
  end
  let value = span_us + 1000
  if late = 0
    let below = (abs(i(vo$&number)) lt 0.9 * abs(reference[out])) * (time gt tramp_s)
    let value = (vecmax(time * below) - tramp_s) * 1e6
    if value < 0
      let value = 0
    end
  end
  echo "t90_us = $&value"
  let out = out + 1
end

* the start-up's current: the larger magnitude of the run's end and the reference operating point
let isu = isu_end
if isu_dc > isu
  let isu = isu_dc
end
let isu = isu * 1e9
echo "isu_na = $&isu"
.endc
.end
