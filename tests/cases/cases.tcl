# tests/cases/cases.tcl: every generated case cell, one line each: case NAME PRIMITIVE ARG ...
# The name encodes every argument (architecture section 6); lib/cases.tcl refuses a repeated name and
# lib/build.tcl refuses a name that differs from the one the generator makes.
# Ratioed mirror: 3 sizes (smallest legal, typical, at least 32 units) x 2 orders x 2 polarities,
# dummies 1 and 2 alternating.
case dm_mirror_n_1x2_cc_r3_d1        mirror -polarity n -ratio 1:2 -order cc -rows 3 -dummies 1
case dm_mirror_n_1x2_id_r1_d2        mirror -polarity n -ratio 1:2 -order id -dummies 2
case dm_mirror_p_1x2_cc_r3_d2        mirror -polarity p -ratio 1:2 -order cc -rows 3 -dummies 2
case dm_mirror_p_1x2_id_r1_d1        mirror -polarity p -ratio 1:2 -order id -dummies 1
case dm_mirror_n_2x8_cc_r2_d2        mirror -polarity n -ratio 2:8 -order cc -dummies 2
case dm_mirror_n_2x8_id_r1_d1        mirror -polarity n -ratio 2:8 -order id -dummies 1
case dm_mirror_p_2x8_cc_r2_d1        mirror -polarity p -ratio 2:8 -order cc -dummies 1
case dm_mirror_p_2x8_id_r1_d2        mirror -polarity p -ratio 2:8 -order id -dummies 2
case dm_mirror_n_4x8x8x8x8_cc_r2_d1  mirror -polarity n -ratio 4:8:8:8:8 -order cc -dummies 1
case dm_mirror_n_4x8x8x8x8_id_r2_d2  mirror -polarity n -ratio 4:8:8:8:8 -order id -rows 2 -dummies 2
case dm_mirror_p_4x8x8x8x8_cc_r2_d2  mirror -polarity p -ratio 4:8:8:8:8 -order cc -dummies 2
case dm_mirror_p_4x8x8x8x8_id_r2_d1  mirror -polarity p -ratio 4:8:8:8:8 -order id -rows 2 -dummies 1
# Wide-swing cascode mirror: 3 sizes x 2 orders x 2 polarities, dummies 1 and 2 alternating; Vb diode 1/4.
case dm_cascode_n_2x2_vb1s4_cc_r2_d1          cascode -polarity n -ratio 2:2 -vb 1/4 -order cc -dummies 1
case dm_cascode_n_2x2_vb1s4_id_r1_d2          cascode -polarity n -ratio 2:2 -vb 1/4 -order id -dummies 2
case dm_cascode_p_2x2_vb1s4_cc_r2_d2          cascode -polarity p -ratio 2:2 -vb 1/4 -order cc -dummies 2
case dm_cascode_p_2x2_vb1s4_id_r1_d1          cascode -polarity p -ratio 2:2 -vb 1/4 -order id -dummies 1
case dm_cascode_n_2x8_vb1s4_cc_r2_d2          cascode -polarity n -ratio 2:8 -vb 1/4 -order cc -dummies 2
case dm_cascode_n_2x8_vb1s4_id_r1_d1          cascode -polarity n -ratio 2:8 -vb 1/4 -order id -dummies 1
case dm_cascode_p_2x8_vb1s4_cc_r2_d1          cascode -polarity p -ratio 2:8 -vb 1/4 -order cc -dummies 1
case dm_cascode_p_2x8_vb1s4_id_r1_d2          cascode -polarity p -ratio 2:8 -vb 1/4 -order id -dummies 2
case dm_cascode_n_4x4x4x4x4_vb1s4_cc_r2_d1    cascode -polarity n -ratio 4:4:4:4:4 -vb 1/4 -order cc -dummies 1
case dm_cascode_n_4x4x4x4x4_vb1s4_id_r2_d2    cascode -polarity n -ratio 4:4:4:4:4 -vb 1/4 -order id -rows 2 -dummies 2
case dm_cascode_p_4x4x4x4x4_vb1s4_cc_r2_d2    cascode -polarity p -ratio 4:4:4:4:4 -vb 1/4 -order cc -dummies 2
case dm_cascode_p_4x4x4x4x4_vb1s4_id_r2_d1    cascode -polarity p -ratio 4:4:4:4:4 -vb 1/4 -order id -rows 2 -dummies 1
# The Vb diode of (W/L)/5, "in practice 1/5" in the lecture slides' low-voltage cascode: 5 series units, odd, so
# the interdigitated row gives it the middle site.
case dm_cascode_n_2x8_vb1s5_id_r1_d1          cascode -polarity n -ratio 2:8 -vb 1/5 -order id -dummies 1
# Differential pair: 2, 4 and 8 units a side x 2 orders x 2 polarities, dummies 1 and 2 alternating; the n 8:8 cc
# case carries a tail of 4 units in the same array, the n 8:8 id case two rows.
case dm_diffpair_n_2x2_cc_r2_d1        diffpair -polarity n -ratio 2:2 -order cc -dummies 1
case dm_diffpair_n_2x2_id_r1_d2        diffpair -polarity n -ratio 2:2 -order id -dummies 2
case dm_diffpair_p_2x2_cc_r2_d2        diffpair -polarity p -ratio 2:2 -order cc -dummies 2
case dm_diffpair_p_2x2_id_r1_d1        diffpair -polarity p -ratio 2:2 -order id -dummies 1
case dm_diffpair_n_4x4_cc_r2_d2        diffpair -polarity n -ratio 4:4 -order cc -dummies 2
case dm_diffpair_n_4x4_id_r1_d1        diffpair -polarity n -ratio 4:4 -order id -dummies 1
case dm_diffpair_p_4x4_cc_r2_d1        diffpair -polarity p -ratio 4:4 -order cc -dummies 1
case dm_diffpair_p_4x4_id_r1_d2        diffpair -polarity p -ratio 4:4 -order id -dummies 2
case dm_diffpair_n_8x8_t4_cc_r2_d1     diffpair -polarity n -ratio 8:8 -tail 4 -order cc -dummies 1
case dm_diffpair_n_8x8_id_r2_d2        diffpair -polarity n -ratio 8:8 -order id -rows 2 -dummies 2
case dm_diffpair_p_8x8_cc_r2_d2        diffpair -polarity p -ratio 8:8 -order cc -dummies 2
case dm_diffpair_p_8x8_id_r1_d1        diffpair -polarity p -ratio 8:8 -order id -dummies 1
# Ratioed mirror options: split sources (the beta-multiplier core pair), a series device (1/4), more rows.
case dm_mirror_n_2x8_cc_r2_d1_ss              mirror -polarity n -ratio 2:8 -order cc -dummies 1 -split_source 1
case dm_mirror_p_2x8_id_r1_d2_ss              mirror -polarity p -ratio 2:8 -order id -dummies 2 -split_source 1
case dm_mirror_n_4x1s4_cc_r2_d2               mirror -polarity n -ratio 4:1/4 -order cc -dummies 2
case dm_mirror_p_4x8x8x8x8_cc_r4_d1           mirror -polarity p -ratio 4:8:8:8:8 -order cc -rows 4 -dummies 1
# Guard ring around a plain hand-drawn cell (leaf/dm_plain_*.mag), tied to the cell's source port.
case dm_ring_n_plain_nfet_netS               ring -cell dm_plain_nfet -polarity n -net S
case dm_ring_p_plain_pfet_netS               ring -cell dm_plain_pfet -polarity p -net S
# Guard ring around the plain resistor cell (one res_xhigh_po unit, leaf/dm_runit.mag), tied to its SUB port.
case dm_ring_n_plain_res_netSUB              ring -cell dm_plain_res -polarity n -net SUB
# Abutted pairs at 0 tracks (architecture section 4, design review R3): n beside p, p beside p, n beside n, stacked.
# Both halves of a pair have the same dummy count, so the pair's name asks one count.
case dm_pair_right_mirror_n_1x2_id_r1_d2_mirror_p_1x2_cc_r3_d2   pair -a dm_mirror_n_1x2_id_r1_d2 -b dm_mirror_p_1x2_cc_r3_d2 -side right
case dm_pair_right_mirror_p_1x2_cc_r3_d2_mirror_p_1x2_cc_r3_d2   pair -a dm_mirror_p_1x2_cc_r3_d2 -b dm_mirror_p_1x2_cc_r3_d2 -side right
case dm_pair_right_mirror_n_1x2_id_r1_d2_mirror_n_1x2_id_r1_d2   pair -a dm_mirror_n_1x2_id_r1_d2 -b dm_mirror_n_1x2_id_r1_d2 -side right
case dm_pair_top_mirror_n_1x2_id_r1_d2_mirror_p_1x2_cc_r3_d2     pair -a dm_mirror_n_1x2_id_r1_d2 -b dm_mirror_p_1x2_cc_r3_d2 -side top
# Resistor array of res_xhigh_po units (leaf/dm_runit.mag): a 1:1 pair, a 1:2:4 ladder in both orders, one long
# series string, and parallel strings, alone (bmref's Rs range, about 21 kOhm) and as a 1:1 pair.
case dm_resarray_1s2x1s2_cc_r2_d1            resarray -ratio 1/2:1/2 -order cc -dummies 1
case dm_resarray_2s2x2s2_id_r1_d2            resarray -ratio 2/2:2/2 -order id -dummies 2
case dm_resarray_1s1x1s2x1s4_id_r1_d2        resarray -ratio 1/1:1/2:1/4 -order id -dummies 2
case dm_resarray_1s2x1s4x1s8_cc_r2_d1        resarray -ratio 1/2:1/4:1/8 -order cc -dummies 1
case dm_resarray_1s8_id_r1_d1                resarray -ratio 1/8 -order id -dummies 1
case dm_resarray_4s8_cc_r2_d2                resarray -ratio 4/8 -order cc -dummies 2
# bmref's own primitives (block/sizing.tcl): the core's cascode under M2 with its gate diode of 5 series units, the
# PMOS cascode mirror of the core, and the sinks' cascode mirror with a fifth output that feeds the PMOS Vb diode.
# The two cascode mirrors take four rows and Rs one, so that the block's floor plan stays compact (doc/bmref-layout.md).
case dm_resarray_1s2x1s4x1s8_id_r1_d1         resarray -ratio 1/2:1/4:1/8 -order id -dummies 1
case dm_mirror_n_1s5x8_id_r1_d1_ss            mirror -polarity n -ratio 1/5:8 -order id -dummies 1 -split_source 1
case dm_cascode_p_6x6x6x6x6_vb2s2_cc_r4_d1    cascode -polarity p -ratio 6:6:6:6:6 -vb 2/2 -order cc -rows 4 -dummies 1
case dm_cascode_n_6x6x6x6x6x6_vb2s2_cc_r4_d2  cascode -polarity n -ratio 6:6:6:6:6:6 -vb 2/2 -order cc -rows 4 -dummies 2
