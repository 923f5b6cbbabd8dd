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

* one output at a time, the others held at 1.5 V
let low = vector(4)
let high = vector(4)
alter vo1 = 1.45
op
let low[0] = abs(i(vo1))
alter vo1 = 1.55
op
let high[0] = abs(i(vo1))
alter vo1 = 1.5
alter vo2 = 1.45
op
let low[1] = abs(i(vo2))
alter vo2 = 1.55
op
let high[1] = abs(i(vo2))
alter vo2 = 1.5
alter vo3 = 1.45
op
let low[2] = abs(i(vo3))
alter vo3 = 1.55
op
let high[2] = abs(i(vo3))
alter vo3 = 1.5
alter vo4 = 1.45
op
let low[3] = abs(i(vo4))
alter vo4 = 1.55
op
let high[3] = abs(i(vo4))

* figure of each output
let out = 0
let number = 0
let rout = 0
let current = 0
while out < 4
  let number = out + 1
  let current = low[out] * 1e6
  if high[out] < low[out]
    let current = high[out] * 1e6
  end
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
  echo "rout_mohm = $&rout"
  let out = out + 1
end
.endc
.end
