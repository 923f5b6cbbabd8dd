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
