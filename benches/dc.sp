dc: each output's current of bmref at Vout = 1.5 V, from the start-up nodeset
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

op
* sink currents read negative: the guard and the figure take magnitudes
let i1 = abs(i(vo1)) * 1e6
let i2 = abs(i(vo2)) * 1e6
let i3 = abs(i(vo3)) * 1e6
let i4 = abs(i(vo4)) * 1e6
if i1 < dead_ua
  echo "dc_dead: IOUT1 carries under the guard current, its figure prints 0"
  let i1 = 0
end
if i2 < dead_ua
  echo "dc_dead: IOUT2 carries under the guard current, its figure prints 0"
  let i2 = 0
end
if i3 < dead_ua
  echo "dc_dead: IOUT3 carries under the guard current, its figure prints 0"
  let i3 = 0
end
if i4 < dead_ua
  echo "dc_dead: IOUT4 carries under the guard current, its figure prints 0"
  let i4 = 0
end
echo "iout_ua = $&i1"
echo "iout_ua = $&i2"
echo "iout_ua = $&i3"
echo "iout_ua = $&i4"
.endc
.end
