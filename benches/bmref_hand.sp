bmref_hand: operating point of bmref at Vout = 1.5 V for the hand Rout and supply slope, output 1's sink units one by one
Xdut vdd vss iout1 iout2 iout3 iout4 vss bmref
* VSS sits on a named node so that the role check can read v(vss)
Vss vss 0 0
Vdd vdd 0 dc {vdd} ac 1
Vo1 iout1 0 1.5
Vo2 iout2 0 1.5
Vo3 iout3 0 1.5
Vo4 iout4 0 1.5
.nodeset v(xdut.vbn)=1.1 v(xdut.vcn)=1.9 v(xdut.vbp)={vdd-1.4} v(xdut.vcp)={vdd-1.8} v(xdut.vb)=1.25 v(xdut.vin)=1.0
.control
* the tolerances of rout.sp, since 0.1 V of supply moves the output by under 1 nA
option reltol=1e-7 abstol=1e-16 vntol=1e-12
set numdgt=10

* every vector is made before the first analysis, so that it lives in the constants plot
let supply = 0
let bias = 0
let low = 3.25
let high = 3.35
let ilow = 0
let ihigh = 0
let nbottom = 0
let k = 0
let role = 0
let vds = 0
let vgs = 0
let dvd = 0
let dvg = 0

* output 1's units, from the sink cell's view, and the nets of each role: bottom first, then cascode
set bottom = ( xu1 xu14 xu27 xu48 xu61 xu74 )
set cascode = ( xu7 xu20 xu33 xu42 xu55 xu68 )
set drains = ( xdut.xsink.x1 iout1 )
set gates = ( xdut.vin xdut.vb )
set sources = ( vss xdut.xsink.x1 )

* The role check holds output 1 alone at 0.3 V. That takes OUT1 and X1 some 25 mV from every other branch's nets,
* while at 1.5 V X1 lies 0.5 mV from X0 and equals X2 to X5.
alter vo1 dc = 0.3
op
let nbottom = $#bottom
let k = 0
foreach unit $bottom $cascode
  let k = k + 1
  let role = 1
  if k > nbottom
    let role = 2
  end
  set dev = @m.xdut.xsink.{$unit}.msky130_fd_pr__nfet_g5v0d10v5
  * A missing unit leaves these values in place, and the check below fails on them.
  let vds = 1e3
  let vgs = 1e3
  let vds = {$dev}[vds]
  let vgs = {$dev}[vgs]
  * The unit's own Vds falls short of its nets' by the drop on its series resistance, about 50 uV.
  let dvd = abs(vds - v($drains[$&role]) + v($sources[$&role]))
  let dvg = abs(vgs - v($gates[$&role]) + v($sources[$&role]))
  if dvd > 1e-4 or dvg > 1e-4
    echo "role_error: unit $unit is missing or not at drain $drains[$&role], gate $gates[$&role], source $sources[$&role]"
    quit 1
  end
end

* each unit at 1.5 V, in the order of the lists
alter vo1 dc = 1.5
op
let supply = v(vdd)
let bias = abs(i(vo1)) * 1e6
if bias < dead_ua
  echo "hand_dead: IOUT1 carries under the guard current, no figure"
  quit 1
end
foreach unit $bottom $cascode
  set dev = @m.xdut.xsink.{$unit}.msky130_fd_pr__nfet_g5v0d10v5
  let gm_us = {$dev}[gm] * 1e6
  let gmbs_us = {$dev}[gmbs] * 1e6
  let gds_ns = {$dev}[gds] * 1e9
  let id_ua = {$dev}[id] * 1e6
  print gm_us
  print gmbs_us
  print gds_ns
  print id_ua
end

* the supply slope
alter vdd dc = $&low
op
let ilow = abs(i(vo1)) * 1e6
alter vdd dc = $&high
op
let ihigh = abs(i(vo1)) * 1e6
let vdd_v = supply
let iout_ua = bias
let vdd_low_v = low
let i_low_ua = ilow
let vdd_high_v = high
let i_high_ua = ihigh
print vdd_v
print iout_ua
print vdd_low_v
print i_low_ua
print vdd_high_v
print i_high_ua

* the figure of psrr.sp at 10 Hz
alter vdd dc = $&supply
ac lin 1 10 10
let psrr_10_db = 20 * log10((1 / supply) / (mag(i(vo1)) * 1e6 / bias))
print psrr_10_db
.endc
.end
