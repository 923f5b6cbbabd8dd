tempco: each bmref output's current change over -40 C to 125 C at Vout = 1.5 V, per degree, over its current at 27 C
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

* 27 C first, then -40 C to 125 C in 34 steps of 5 C; the corner's temperature is replaced. Every vector is made
* before the first op, so that it lives in the constants plot.
let steps = 34
let nominal = vector(4)
let high = vector(4)
let low = vector(4)
let k = 0
let celsius = 0
let out = 0
let number = 0
let x = 0
let tc = 0
option temp=27
op
let nominal[0] = abs(i(vo1)) * 1e6
let nominal[1] = abs(i(vo2)) * 1e6
let nominal[2] = abs(i(vo3)) * 1e6
let nominal[3] = abs(i(vo4)) * 1e6
let high = nominal
let low = nominal
while k < steps
  let celsius = -40 + 5 * k
  option temp=$&celsius
  op
  let x = vector(4)
  let x[0] = abs(i(vo1)) * 1e6
  let x[1] = abs(i(vo2)) * 1e6
  let x[2] = abs(i(vo3)) * 1e6
  let x[3] = abs(i(vo4)) * 1e6
  let out = 0
  while out < 4
    if x[out] > high[out]
      let high[out] = x[out]
    end
    if x[out] < low[out]
      let low[out] = x[out]
    end
    let out = out + 1
  end
  let k = k + 1
end

* figure of each output; a dead output prints no figure
let out = 0
while out < 4
  let number = out + 1
  if low[out] < dead_ua
    echo "tempco_dead: IOUT$&number carries under the guard current at some temperature, no figure"
  else
    let tc = (high[out] - low[out]) / (nominal[out] * 165) * 1e6
    echo "tc_ppm = $&tc"
  end
  let out = out + 1
end
.endc
.end
