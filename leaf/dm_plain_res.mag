magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 146 63 222 121
rect 146 2400 222 2522
<< metal2 >>
rect 146 64 222 120
rect 146 2456 222 2512
rect 54 1260 130 1316
<< via1 >>
rect 158 66 210 118
rect 158 2458 210 2510
use dm_runit dm_runit_0
timestamp 0
transform 1 0 0 0 1 52
box 0 0 368 2484
<< labels >>
rlabel metal2 156 64 212 120 0 A
port 1 nsew
rlabel metal2 156 2456 212 2512 0 B
port 2 nsew
rlabel metal2 64 1260 120 1316 0 SUB
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 368 2576
<< end >>
