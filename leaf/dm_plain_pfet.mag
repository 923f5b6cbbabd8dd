magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 1104 1472
<< metal1 >>
rect 66 948 118 1234
rect 494 948 546 1326
rect 922 948 974 1418
<< metal2 >>
rect 54 1168 130 1224
rect 482 1260 580 1316
rect 892 1352 986 1408
<< via1 >>
rect 66 1170 118 1222
rect 494 1262 546 1314
rect 922 1354 974 1406
use dm_punit dm_punit_0
timestamp 0
transform 1 0 14 0 1 0
box 0 0 1012 1012
<< labels >>
rlabel metal2 64 1168 120 1224 0 S
port 1 nsew
rlabel metal2 524 1260 580 1316 0 G
port 2 nsew
rlabel metal2 892 1352 948 1408 0 D
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 1104 1472
<< end >>
