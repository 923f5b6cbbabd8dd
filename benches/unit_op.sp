unit_op: operating point of a 10 uA nfet sink and a 10 uA pfet source of n parallel W x L units, against n

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.param w_unit=4 l_unit=4 n_first=1 n_last=24
.param it_count=12
.param n_units=1
.csparam n_first={n_first}
.csparam n_last={n_last}
.csparam it_count={it_count}

* nfet sink
Vnd nd 0 1.5
Vng ng 0 1.0
XN nd ng 0 0 sky130_fd_pr__nfet_g5v0d10v5 l={l_unit} w={w_unit} m={n_units} mult={n_units}

* pfet source, |Vds| = 1.5 V
Vdd vdd 0 3.3
Vpd pd 0 1.8
Vpg pg 0 2.3
XP pd pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 l={l_unit} w={w_unit} m={n_units} mult={n_units}

.control
set num_threads=1
set numdgt=9
let id_target = 10e-6
let k = n_first
while k <= n_last
  alterparam n_units = $&k
  reset
  let vgn = 1.0
  let vsgp = 1.0
  let it = 0
  while it < it_count
    alter vng dc = vgn
    let vpgv = 3.3 - vsgp
    alter vpg dc = vpgv
    op
    let idn = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[id]
    let gmn = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[gm]
    let idp = abs(@m.xp.msky130_fd_pr__pfet_g5v0d10v5[id])
    let gmp = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[gm]
    * newton step on each gate, clamped to 0.2 V
    let stepn = (id_target - idn) / gmn
    let stepp = (id_target - idp) / gmp
    if stepn > 0.2
      let stepn = 0.2
    end
    if stepn < -0.2
      let stepn = -0.2
    end
    if stepp > 0.2
      let stepp = 0.2
    end
    if stepp < -0.2
      let stepp = -0.2
    end
    let vgn = vgn + stepn
    let vsgp = vsgp + stepp
    let it = it + 1
    if it < it_count
      destroy all
    end
  end
  let n_units = k
  let nfet_id_ua = idn * 1e6
  let nfet_id_err_ppm = 1e6 * abs(idn - id_target) / id_target
  let nfet_vgs_v = v(ng)
  let nfet_vds_v = v(nd)
  let nfet_vth_v = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[vth]
  let nfet_vov_v = nfet_vgs_v - nfet_vth_v
  let nfet_vdsat_v = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let nfet_gm_us = gmn * 1e6
  let nfet_gmid_per_v = gmn / idn
  let nfet_gds_ns = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[gds] * 1e9
  let pfet_id_ua = idp * 1e6
  let pfet_id_err_ppm = 1e6 * abs(idp - id_target) / id_target
  let pfet_vgs_v = v(vdd) - v(pg)
  let pfet_vds_v = v(vdd) - v(pd)
  let pfet_vth_v = abs(@m.xp.msky130_fd_pr__pfet_g5v0d10v5[vth])
  let pfet_vov_v = pfet_vgs_v - pfet_vth_v
  let pfet_vdsat_v = abs(@m.xp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let pfet_gm_us = gmp * 1e6
  let pfet_gmid_per_v = gmp / idp
  let pfet_gds_ns = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[gds] * 1e9
  print n_units
  print nfet_id_ua
  print nfet_id_err_ppm
  print nfet_vgs_v
  print nfet_vds_v
  print nfet_vth_v
  print nfet_vov_v
  print nfet_vdsat_v
  print nfet_gm_us
  print nfet_gmid_per_v
  print nfet_gds_ns
  print pfet_id_ua
  print pfet_id_err_ppm
  print pfet_vgs_v
  print pfet_vds_v
  print pfet_vth_v
  print pfet_vov_v
  print pfet_vdsat_v
  print pfet_gm_us
  print pfet_gmid_per_v
  print pfet_gds_ns
  destroy all
  let k = k + 1
end
.endc
.end
