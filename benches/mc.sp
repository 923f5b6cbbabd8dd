mc: mismatch between IOUT1 and IOUT4 of bmref at Vout = 1.5 V, one Monte Carlo sample a run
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
let i1 = abs(i(vo1)) * 1e6
let i4 = abs(i(vo4)) * 1e6

* A dead sample prints no figure, so that signoff counts the run as failed; a failure value such as 100 % would
* only widen sigma.
if i1 < dead_ua
  echo "mc_dead: IOUT1 carries under the guard current, no figure"
else
  if i4 < dead_ua
    echo "mc_dead: IOUT4 carries under the guard current, no figure"
  else
    let dii = (i1 - i4) / ((i1 + i4) / 2) * 100
    echo "i1_ua = $&i1"
    echo "dii_pct = $&dii"
  end
end
.endc
.end
