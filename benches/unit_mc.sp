unit_mc: mismatch of two 10 uA nfet sinks of n parallel W x L units, tt_mm, 27 C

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
* sizing/unit_study.tcl may expand a unit-array line into n separate units
XA da g 0 0 sky130_fd_pr__nfet_g5v0d10v5 l={l_unit} w={w_unit} m={n_units} mult={n_units} $ unit-array
XB db g 0 0 sky130_fd_pr__nfet_g5v0d10v5 l={l_unit} w={w_unit} m={n_units} mult={n_units} $ unit-array

.control
set num_threads=1
set numdgt=9
let dii_all = vector(n_samples)
let dvth_all = vector(n_samples)
let ia_all = vector(n_samples)
let dead = 0
let k = 0
while k < n_samples
  * mc_source redraws every AGAUSS value from the seed set just before it
  let seed = seed_first + k
  setseed $&seed
  mc_source
  op
  let sample = k
  let ia_ua = -i(vda) * 1e6
  let ib_ua = -i(vdb) * 1e6
  print sample
  print seed
  print ia_ua
  print ib_ua
  if ia_ua < 5 or ib_ua < 5
    echo "dii_dead: sample $&k: IA or IB under 5 uA; no dii_pct"
    let dead = dead + 1
  else
    let dii_pct = 200 * (ia_ua - ib_ua) / (ia_ua + ib_ua)
    let dii_all[k] = dii_pct
    let ia_all[k] = ia_ua
    print dii_pct
    if read_vth > 0
      let dvth_mv = 1e3 * (@m.xa.msky130_fd_pr__nfet_g5v0d10v5[vth] - @m.xb.msky130_fd_pr__nfet_g5v0d10v5[vth])
      let dvth_all[k] = dvth_mv
      print dvth_mv
    end
  end
  destroy all
  let k = k + 1
end
if dead > 0
  echo "dii_dead: $&dead of $&n_samples samples dead; no dii_sigma_pct"
else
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
end
.endc
.end
