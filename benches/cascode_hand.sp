cascode_hand: per-unit operating point of dm_cascode_n_2x8_vb1s4_cc_r2_d2 (schematic) for the hand figures Rout and Vout,min
* Measures, by one operating point of the generated schematic subcircuit (build/views/spice, no wiring
* capacitance, no mismatch) at tt, 27 C, with the bias of benches/cascode_char.sp: 2.5 uA into IIN, 1.25 uA into IB,
* OUT1 held at 1.5 V, S and B at 0 V. Per unit of the output bottom device (XU0: X1 IIN S), the output cascode
* (XU1: OUT1 IB X1), the reference bottom device (XU5), the reference cascode (XU6) and the two ends of the Vb
* string (XU21 at S, XU2 at IB): Id, Vgs, Vds, Vsb, Vth, Vov = Vgs - Vth, Vdsat, gm, gmbs, gds, ro = 1/gds, all
* read from the kit subcircuit's inner BSIM4 device (@m.xdut.xuN.msky130_fd_pr__nfet_g5v0d10v5[...]).
* Then the hand figures of the whole output branch (8 units in parallel: gm = 8 gm_unit, ro = ro_unit / 8):
* rout_hand_mohm = gm_c ro_c ro_b, rout_full_mohm = ro_c + ro_b + (gm_c + gmbs_c) ro_c ro_b,
* vmin_hand_v = Vdsat_b + Vdsat_c, vmin_hand_vov_v = Vov_b + Vov_c (the documents' 2 Vov).
* Also vb_v, vin_v (the IB and IIN ports), vx_v and vx0_v (the inner nets X1 and X0, bottom drains) at 1.5 V, and,
* for the schematic against the extracted cell: rout_sch_mohm (0.1 V over the OUT1 current change from
* 1.45 V to 1.55 V) and iout_sch_ua at 1.5 V.
* Run from a folder that holds a .spiceinit with set ngbehavior=hsa, set ng_nomodcheck, set num_threads=1
* (doc/cascode.md gives the command); the .include path is relative to this deck's folder, benches/.
* Prints `name = number` lines.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/views/spice/dm_cascode_n_2x8_vb1s4_cc_r2_d2.spice
.temp 27

Xdut iin ib out1 0 0 dm_cascode_n_2x8_vb1s4_cc_r2_d2
Iin 0 iin DC 2.5u
Iib 0 ib DC 1.25u
Vout out1 0 DC 1.5

.control
set num_threads=1
set numdgt=6
op
let i15 = -i(vout)
let iout_sch_ua = i15 * 1e6
echo "iout_sch_ua = $&iout_sch_ua"
let vb_v = v(ib)
let vin_v = v(iin)
let vx_v = v(xdut.x1)
let vx0_v = v(xdut.x0)
echo "vb_v = $&vb_v"
echo "vin_v = $&vin_v"
echo "vx_v = $&vx_v"
echo "vx0_v = $&vx0_v"
* One record per unit, ROLE_NAME = number, from the unit's inner device.
* bot: xu0, output bottom device, X1 IIN S
let bot_id_ua = @m.xdut.xu0.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
let bot_vgs_v = @m.xdut.xu0.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let bot_vds_v = @m.xdut.xu0.msky130_fd_pr__nfet_g5v0d10v5[vds]
let bot_vsb_v = -@m.xdut.xu0.msky130_fd_pr__nfet_g5v0d10v5[vbs]
let bot_vth_v = @m.xdut.xu0.msky130_fd_pr__nfet_g5v0d10v5[vth]
let bot_vov_v = bot_vgs_v - bot_vth_v
let bot_vdsat_v = @m.xdut.xu0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let bot_gm_us = @m.xdut.xu0.msky130_fd_pr__nfet_g5v0d10v5[gm] * 1e6
let bot_gmbs_us = @m.xdut.xu0.msky130_fd_pr__nfet_g5v0d10v5[gmbs] * 1e6
let bot_gds_ns = @m.xdut.xu0.msky130_fd_pr__nfet_g5v0d10v5[gds] * 1e9
let bot_ro_mohm = 1e3 / bot_gds_ns
echo "bot_id_ua = $&bot_id_ua"
echo "bot_vgs_v = $&bot_vgs_v"
echo "bot_vds_v = $&bot_vds_v"
echo "bot_vsb_v = $&bot_vsb_v"
echo "bot_vth_v = $&bot_vth_v"
echo "bot_vov_v = $&bot_vov_v"
echo "bot_vdsat_v = $&bot_vdsat_v"
echo "bot_gm_us = $&bot_gm_us"
echo "bot_gmbs_us = $&bot_gmbs_us"
echo "bot_gds_ns = $&bot_gds_ns"
echo "bot_ro_mohm = $&bot_ro_mohm"
* casc: xu1, output cascode, OUT1 IB X1
let casc_id_ua = @m.xdut.xu1.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
let casc_vgs_v = @m.xdut.xu1.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let casc_vds_v = @m.xdut.xu1.msky130_fd_pr__nfet_g5v0d10v5[vds]
let casc_vsb_v = -@m.xdut.xu1.msky130_fd_pr__nfet_g5v0d10v5[vbs]
let casc_vth_v = @m.xdut.xu1.msky130_fd_pr__nfet_g5v0d10v5[vth]
let casc_vov_v = casc_vgs_v - casc_vth_v
let casc_vdsat_v = @m.xdut.xu1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let casc_gm_us = @m.xdut.xu1.msky130_fd_pr__nfet_g5v0d10v5[gm] * 1e6
let casc_gmbs_us = @m.xdut.xu1.msky130_fd_pr__nfet_g5v0d10v5[gmbs] * 1e6
let casc_gds_ns = @m.xdut.xu1.msky130_fd_pr__nfet_g5v0d10v5[gds] * 1e9
let casc_ro_mohm = 1e3 / casc_gds_ns
echo "casc_id_ua = $&casc_id_ua"
echo "casc_vgs_v = $&casc_vgs_v"
echo "casc_vds_v = $&casc_vds_v"
echo "casc_vsb_v = $&casc_vsb_v"
echo "casc_vth_v = $&casc_vth_v"
echo "casc_vov_v = $&casc_vov_v"
echo "casc_vdsat_v = $&casc_vdsat_v"
echo "casc_gm_us = $&casc_gm_us"
echo "casc_gmbs_us = $&casc_gmbs_us"
echo "casc_gds_ns = $&casc_gds_ns"
echo "casc_ro_mohm = $&casc_ro_mohm"
* refbot: xu5, reference bottom device, X0 IIN S
let refbot_id_ua = @m.xdut.xu5.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
let refbot_vgs_v = @m.xdut.xu5.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let refbot_vds_v = @m.xdut.xu5.msky130_fd_pr__nfet_g5v0d10v5[vds]
let refbot_vsb_v = -@m.xdut.xu5.msky130_fd_pr__nfet_g5v0d10v5[vbs]
let refbot_vth_v = @m.xdut.xu5.msky130_fd_pr__nfet_g5v0d10v5[vth]
let refbot_vov_v = refbot_vgs_v - refbot_vth_v
let refbot_vdsat_v = @m.xdut.xu5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let refbot_gm_us = @m.xdut.xu5.msky130_fd_pr__nfet_g5v0d10v5[gm] * 1e6
let refbot_gmbs_us = @m.xdut.xu5.msky130_fd_pr__nfet_g5v0d10v5[gmbs] * 1e6
let refbot_gds_ns = @m.xdut.xu5.msky130_fd_pr__nfet_g5v0d10v5[gds] * 1e9
let refbot_ro_mohm = 1e3 / refbot_gds_ns
echo "refbot_id_ua = $&refbot_id_ua"
echo "refbot_vgs_v = $&refbot_vgs_v"
echo "refbot_vds_v = $&refbot_vds_v"
echo "refbot_vsb_v = $&refbot_vsb_v"
echo "refbot_vth_v = $&refbot_vth_v"
echo "refbot_vov_v = $&refbot_vov_v"
echo "refbot_vdsat_v = $&refbot_vdsat_v"
echo "refbot_gm_us = $&refbot_gm_us"
echo "refbot_gmbs_us = $&refbot_gmbs_us"
echo "refbot_gds_ns = $&refbot_gds_ns"
echo "refbot_ro_mohm = $&refbot_ro_mohm"
* refcasc: xu6, reference cascode, IIN IB X0
let refcasc_id_ua = @m.xdut.xu6.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
let refcasc_vgs_v = @m.xdut.xu6.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let refcasc_vds_v = @m.xdut.xu6.msky130_fd_pr__nfet_g5v0d10v5[vds]
let refcasc_vsb_v = -@m.xdut.xu6.msky130_fd_pr__nfet_g5v0d10v5[vbs]
let refcasc_vth_v = @m.xdut.xu6.msky130_fd_pr__nfet_g5v0d10v5[vth]
let refcasc_vov_v = refcasc_vgs_v - refcasc_vth_v
let refcasc_vdsat_v = @m.xdut.xu6.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let refcasc_gm_us = @m.xdut.xu6.msky130_fd_pr__nfet_g5v0d10v5[gm] * 1e6
let refcasc_gmbs_us = @m.xdut.xu6.msky130_fd_pr__nfet_g5v0d10v5[gmbs] * 1e6
let refcasc_gds_ns = @m.xdut.xu6.msky130_fd_pr__nfet_g5v0d10v5[gds] * 1e9
let refcasc_ro_mohm = 1e3 / refcasc_gds_ns
echo "refcasc_id_ua = $&refcasc_id_ua"
echo "refcasc_vgs_v = $&refcasc_vgs_v"
echo "refcasc_vds_v = $&refcasc_vds_v"
echo "refcasc_vsb_v = $&refcasc_vsb_v"
echo "refcasc_vth_v = $&refcasc_vth_v"
echo "refcasc_vov_v = $&refcasc_vov_v"
echo "refcasc_vdsat_v = $&refcasc_vdsat_v"
echo "refcasc_gm_us = $&refcasc_gm_us"
echo "refcasc_gmbs_us = $&refcasc_gmbs_us"
echo "refcasc_gds_ns = $&refcasc_gds_ns"
echo "refcasc_ro_mohm = $&refcasc_ro_mohm"
* vbs: xu21, Vb string, unit at S
let vbs_id_ua = @m.xdut.xu21.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
let vbs_vgs_v = @m.xdut.xu21.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let vbs_vds_v = @m.xdut.xu21.msky130_fd_pr__nfet_g5v0d10v5[vds]
let vbs_vsb_v = -@m.xdut.xu21.msky130_fd_pr__nfet_g5v0d10v5[vbs]
let vbs_vth_v = @m.xdut.xu21.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vbs_vov_v = vbs_vgs_v - vbs_vth_v
let vbs_vdsat_v = @m.xdut.xu21.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let vbs_gm_us = @m.xdut.xu21.msky130_fd_pr__nfet_g5v0d10v5[gm] * 1e6
let vbs_gmbs_us = @m.xdut.xu21.msky130_fd_pr__nfet_g5v0d10v5[gmbs] * 1e6
let vbs_gds_ns = @m.xdut.xu21.msky130_fd_pr__nfet_g5v0d10v5[gds] * 1e9
let vbs_ro_mohm = 1e3 / vbs_gds_ns
echo "vbs_id_ua = $&vbs_id_ua"
echo "vbs_vgs_v = $&vbs_vgs_v"
echo "vbs_vds_v = $&vbs_vds_v"
echo "vbs_vsb_v = $&vbs_vsb_v"
echo "vbs_vth_v = $&vbs_vth_v"
echo "vbs_vov_v = $&vbs_vov_v"
echo "vbs_vdsat_v = $&vbs_vdsat_v"
echo "vbs_gm_us = $&vbs_gm_us"
echo "vbs_gmbs_us = $&vbs_gmbs_us"
echo "vbs_gds_ns = $&vbs_gds_ns"
echo "vbs_ro_mohm = $&vbs_ro_mohm"
* vbd: xu2, Vb string, unit at IB (drain = gate)
let vbd_id_ua = @m.xdut.xu2.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
let vbd_vgs_v = @m.xdut.xu2.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let vbd_vds_v = @m.xdut.xu2.msky130_fd_pr__nfet_g5v0d10v5[vds]
let vbd_vsb_v = -@m.xdut.xu2.msky130_fd_pr__nfet_g5v0d10v5[vbs]
let vbd_vth_v = @m.xdut.xu2.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vbd_vov_v = vbd_vgs_v - vbd_vth_v
let vbd_vdsat_v = @m.xdut.xu2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let vbd_gm_us = @m.xdut.xu2.msky130_fd_pr__nfet_g5v0d10v5[gm] * 1e6
let vbd_gmbs_us = @m.xdut.xu2.msky130_fd_pr__nfet_g5v0d10v5[gmbs] * 1e6
let vbd_gds_ns = @m.xdut.xu2.msky130_fd_pr__nfet_g5v0d10v5[gds] * 1e9
let vbd_ro_mohm = 1e3 / vbd_gds_ns
echo "vbd_id_ua = $&vbd_id_ua"
echo "vbd_vgs_v = $&vbd_vgs_v"
echo "vbd_vds_v = $&vbd_vds_v"
echo "vbd_vsb_v = $&vbd_vsb_v"
echo "vbd_vth_v = $&vbd_vth_v"
echo "vbd_vov_v = $&vbd_vov_v"
echo "vbd_vdsat_v = $&vbd_vdsat_v"
echo "vbd_gm_us = $&vbd_gm_us"
echo "vbd_gmbs_us = $&vbd_gmbs_us"
echo "vbd_gds_ns = $&vbd_gds_ns"
echo "vbd_ro_mohm = $&vbd_ro_mohm"
* Hand figures of the output branch, 8 units in parallel: gm = 8 gm_unit, ro = ro_unit / 8.
let gmc = 8 * @m.xdut.xu1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmbc = 8 * @m.xdut.xu1.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let roc = 1 / (8 * @m.xdut.xu1.msky130_fd_pr__nfet_g5v0d10v5[gds])
let rob = 1 / (8 * @m.xdut.xu0.msky130_fd_pr__nfet_g5v0d10v5[gds])
let rout_hand_mohm = gmc * roc * rob / 1e6
let rout_full_mohm = (roc + rob + (gmc + gmbc) * roc * rob) / 1e6
let vmin_hand_v = @m.xdut.xu0.msky130_fd_pr__nfet_g5v0d10v5[vdsat] + @m.xdut.xu1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let vmin_hand_vov_v = @m.xdut.xu0.msky130_fd_pr__nfet_g5v0d10v5[vgs] - @m.xdut.xu0.msky130_fd_pr__nfet_g5v0d10v5[vth] + @m.xdut.xu1.msky130_fd_pr__nfet_g5v0d10v5[vgs] - @m.xdut.xu1.msky130_fd_pr__nfet_g5v0d10v5[vth]
echo "rout_hand_mohm = $&rout_hand_mohm"
echo "rout_full_mohm = $&rout_full_mohm"
echo "vmin_hand_v = $&vmin_hand_v"
echo "vmin_hand_vov_v = $&vmin_hand_vov_v"
set i15_text = "$&i15"
alter vout dc = 1.45
op
let i145 = -i(vout)
set i145_text = "$&i145"
alter vout dc = 1.55
op
let i155 = -i(vout)
let rout_sch_mohm = 0.1 / (i155 - $i145_text) / 1e6
echo "rout_sch_mohm = $&rout_sch_mohm"
.endc
.end
