cascode_hand: per-unit operating point of dm_cascode_n_2x8_vb1s4_cc_r2_d2 (schematic) for the hand figures Rout and Vout,min

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* the path is relative to this deck's folder, benches/
.include ../build/views/spice/dm_cascode_n_2x8_vb1s4_cc_r2_d2.spice
.temp 27

* S and B sit on a named node so that the role check can read v(s)
Xdut iin ib out1 s s dm_cascode_n_2x8_vb1s4_cc_r2_d2
Vs s 0 DC 0
Iin 0 iin DC 2.5u
Iib 0 ib DC 1.25u
Vout out1 0 DC 1.5

.control
set num_threads=1
set numdgt=6
op
let i15 = -i(vout)
let iout_sch_ua = i15 * 1e6
let vb_v = v(ib)
let vin_v = v(iin)
let vx_v = v(xdut.x1)
let vx0_v = v(xdut.x0)
print iout_sch_ua
print vb_v
print vin_v
print vx_v
print vx0_v

* role, unit, drain, gate, source
set roles = ( bot casc refbot refcasc vbs vbd )
set units = ( xu0 xu1 xu5 xu6 xu21 xu2 )
set drains = ( xdut.x1 out1 xdut.x0 iin xdut.n4_0_2 ib )
set gates = ( iin ib iin ib ib ib )
set sources = ( s xdut.x1 s xdut.x0 s xdut.n4_0_0 )
let r = 0
foreach role $roles
  let r = r + 1
  set unit = $units[$&r]
  set dev = @m.xdut.{$unit}.msky130_fd_pr__nfet_g5v0d10v5

  * A missing unit leaves these values in place, and the role check below fails on them.
  let vds = 1e3
  let vgs = 1e3
  let vds = {$dev}[vds]
  let vgs = {$dev}[vgs]
  * The unit's own Vds and Vgs fall short of its nets' by the drop on its series resistance, about 40 uV.
  * A limit of 0.1 mV still tells X0 from X1, which lie 0.4 mV apart.
  let dvd = abs(vds - v($drains[$&r]) + v($sources[$&r]))
  let dvg = abs(vgs - v($gates[$&r]) + v($sources[$&r]))
  if dvd > 1e-4 or dvg > 1e-4
    echo "role_error: $role: unit $unit is missing or not at drain $drains[$&r], gate $gates[$&r], source $sources[$&r]"
    quit 1
  end

  let {$role}_id_ua = {$dev}[id] * 1e6
  let {$role}_vgs_v = {$dev}[vgs]
  let {$role}_vds_v = {$dev}[vds]
  let {$role}_vsb_v = -{$dev}[vbs]
  let {$role}_vth_v = {$dev}[vth]
  let {$role}_vov_v = {$role}_vgs_v - {$role}_vth_v
  let {$role}_vdsat_v = {$dev}[vdsat]
  let {$role}_gm_us = {$dev}[gm] * 1e6
  let {$role}_gmbs_us = {$dev}[gmbs] * 1e6
  let {$role}_gds_ns = {$dev}[gds] * 1e9
  let {$role}_ro_mohm = 1e3 / {$role}_gds_ns
  print {$role}_id_ua
  print {$role}_vgs_v
  print {$role}_vds_v
  print {$role}_vsb_v
  print {$role}_vth_v
  print {$role}_vov_v
  print {$role}_vdsat_v
  print {$role}_gm_us
  print {$role}_gmbs_us
  print {$role}_gds_ns
  print {$role}_ro_mohm
end

* output branch, 8 units in parallel
let gmc = 8 * casc_gm_us * 1e-6
let gmbc = 8 * casc_gmbs_us * 1e-6
let roc = 1 / (8 * casc_gds_ns * 1e-9)
let rob = 1 / (8 * bot_gds_ns * 1e-9)
let rout_hand_mohm = gmc * roc * rob / 1e6
let rout_full_mohm = (roc + rob + (gmc + gmbc) * roc * rob) / 1e6
let vmin_hand_v = bot_vdsat_v + casc_vdsat_v
let vmin_hand_vov_v = bot_vov_v + casc_vov_v
print rout_hand_mohm
print rout_full_mohm
print vmin_hand_v
print vmin_hand_vov_v

* each analysis starts a new plot, so a current kept for later is copied as text
alter vout dc = 1.45
op
let i145 = -i(vout)
set i145_text = "$&i145"
alter vout dc = 1.55
op
let i155 = -i(vout)
let rout_sch_mohm = 0.1 / (i155 - $i145_text) / 1e6
print rout_sch_mohm
.endc
.end
