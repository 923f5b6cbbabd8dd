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
op
let supply = v(vdd)
let bias[0] = abs(i(vo1))
let bias[1] = abs(i(vo2))
let bias[2] = abs(i(vo3))
let bias[3] = abs(i(vo4))
ac lin 1 10k 10k
let ripple[0] = mag(i(vo1))
let ripple[1] = mag(i(vo2))
let ripple[2] = mag(i(vo3))
let ripple[3] = mag(i(vo4))

* figure of each output; a dead output prints no figure
while out < 4
  let number = out + 1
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
  let out = out + 1
end
.endc
.end
