* unit_mc: mismatch sigma of (IA - IB) / mean(IA, IB) of two 10 uA nfet sinks of n parallel W x L units, tt_mm, 27 C
* Measures, per Monte Carlo sample, the drain currents IA and IB of two sinks (sky130_fd_pr__nfet_g5v0d10v5, each n
* units of W = w_unit, L = l_unit, um) with one fixed gate voltage vg_bias (the nominal Vgs for 10 uA, from
* benches/unit_op.sp), drains at 1.5 V, source and body at 0 V; dii_pct = 200 (IA - IB) / (IA + IB); dvth_mv = VthA - VthB.
* How: .lib section tt_mm of the kit's combined library sets MC_MM_SWITCH = 1, which turns on the per-instance term
* sw_mm_vth0 * AGAUSS(0, 1, 1) / sqrt(l * w * mult) in each instance's delvto. Sample k: setseed (seed_first + k),
* mc_source (re-reads the netlist and draws new AGAUSS values), op. One seed per sample: sample k alone is
* reproduced by seed_first + k. n units in parallel are one instance with m = n and mult = n; sizing/unit_study.tcl
* can expand the lines tagged `unit-array` into n separate m = 1 units (then read_vth = 0: only currents are read).
* Parameters: the .param lines below; sizing/unit_study.tcl rewrites them per run (and the .lib section for the
* mismatch-off check). Output: per sample one record of `name = number` lines that starts with `sample = k`, then
* a summary record that starts with `samples = N`.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27

.param w_unit=4 l_unit=4 n_units=4 vg_bias=1.009264903
.param seed_first=1001 n_samples=200 read_vth=1
.csparam seed_first={seed_first}
.csparam n_samples={n_samples}
.csparam read_vth={read_vth}

Vg g 0 {vg_bias}
Vda da 0 1.5
Vdb db 0 1.5
XA da g 0 0 sky130_fd_pr__nfet_g5v0d10v5 l={l_unit} w={w_unit} m={n_units} mult={n_units} $ unit-array
XB db g 0 0 sky130_fd_pr__nfet_g5v0d10v5 l={l_unit} w={w_unit} m={n_units} mult={n_units} $ unit-array

.control
set num_threads=1
set numdgt=9
let dii_all = vector(n_samples)
let dvth_all = vector(n_samples)
let ia_all = vector(n_samples)
let k = 0
while k < n_samples
  let seed = seed_first + k
  setseed $&seed
  mc_source
  op
  let sample = k
  let ia_ua = -i(vda) * 1e6
  let ib_ua = -i(vdb) * 1e6
  let dii_pct = 200 * (ia_ua - ib_ua) / (ia_ua + ib_ua)
  let dii_all[k] = dii_pct
  let ia_all[k] = ia_ua
  print sample
  print seed
  print ia_ua
  print ib_ua
  print dii_pct
  if read_vth > 0
    let dvth_mv = 1e3 * (@m.xa.msky130_fd_pr__nfet_g5v0d10v5[vth] - @m.xb.msky130_fd_pr__nfet_g5v0d10v5[vth])
    let dvth_all[k] = dvth_mv
    print dvth_mv
  end
  destroy all
  let k = k + 1
end
let samples = n_samples
let ia_mean_ua = mean(ia_all)
let dii_mean_pct = mean(dii_all)
let dii_sigma_pct = sqrt(mean((dii_all - dii_mean_pct)^2) * n_samples / (n_samples - 1))
print samples
print ia_mean_ua
print dii_mean_pct
print dii_sigma_pct
if read_vth > 0
  let dvth_mean_mv = mean(dvth_all)
  let dvth_sigma_mv = sqrt(mean((dvth_all - dvth_mean_mv)^2) * n_samples / (n_samples - 1))
  print dvth_mean_mv
  print dvth_sigma_mv
end
.endc
.end
