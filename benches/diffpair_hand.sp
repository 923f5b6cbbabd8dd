diffpair_hand: per-unit operating point of dm_diffpair_n_2x2_cc_r2_d1 (schematic) for the hand figure gm = 2 Id / Vov

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* the path is relative to this deck's folder, benches/; sizing/diffpair_hand.tcl sets it to the view it reads
.include ../build/views/spice/dm_diffpair_n_2x2_cc_r2_d1.spice
.temp 27

Xdut inp inn dp dn s 0 dm_diffpair_n_2x2_cc_r2_d1
Itail s 0 DC 10u
Vinp inp 0 DC 1.5
Vinn inn 0 DC 1.5
Vdp dp 0 DC 2.0
Vdn dn 0 DC 2.0

.control
set num_threads=1
set numdgt=6

* role, unit, drain, gate
set roles = ( inp inn )
set units = ( xu0 xu1 )
set drains = ( dp dn )
set gates = ( inp inn )

* The role check runs at an operating point that sets the two sides apart, DN 0.1 V above DP and INN 10 mV
* above INP, since at the measured point both sides sit at the same voltages.
alter vdn dc = 2.1
alter vinn dc = 1.51
op
let r = 0
foreach role $roles
  let r = r + 1
  set unit = $units[$&r]
  set dev = @m.xdut.{$unit}.msky130_fd_pr__nfet_g5v0d10v5
  * A missing unit leaves these values in place, and the check fails on them.
  let vds = 1e3
  let vgs = 1e3
  let vds = {$dev}[vds]
  let vgs = {$dev}[vgs]
  let dvd = abs(vds - v($drains[$&r]) + v(s))
  let dvg = abs(vgs - v($gates[$&r]) + v(s))
  if dvd > 1e-4 or dvg > 1e-4
    echo "role_error: $role: unit $unit is missing or not at drain $drains[$&r], gate $gates[$&r], source s"
    quit 1
  end
end

alter vdn dc = 2.0
alter vinn dc = 1.5
op
let idp_ua = -i(vdp) * 1e6
let idn_ua = -i(vdn) * 1e6
let vs_v = v(s)
print idp_ua
print idn_ua
print vs_v
let r = 0
foreach role $roles
  let r = r + 1
  set dev = @m.xdut.{$units[$&r]}.msky130_fd_pr__nfet_g5v0d10v5
  let {$role}_id_ua = {$dev}[id] * 1e6
  let {$role}_vgs_v = {$dev}[vgs]
  let {$role}_vds_v = {$dev}[vds]
  let {$role}_vsb_v = -{$dev}[vbs]
  let {$role}_vth_v = {$dev}[vth]
  let {$role}_vov_v = {$role}_vgs_v - {$role}_vth_v
  let {$role}_vdsat_v = {$dev}[vdsat]
  let {$role}_gm_us = {$dev}[gm] * 1e6
  print {$role}_id_ua
  print {$role}_vgs_v
  print {$role}_vds_v
  print {$role}_vsb_v
  print {$role}_vth_v
  print {$role}_vov_v
  print {$role}_vdsat_v
  print {$role}_gm_us
end
.endc
.end
