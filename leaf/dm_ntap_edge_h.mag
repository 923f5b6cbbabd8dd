magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 92 92
<< mvnsubdiff >>
rect 0 0 92 92
<< locali >>
rect 0 0 92 92
<< metal1 >>
rect 0 0 92 92
<< mvnsubdiffcont >>
rect 6 29 40 63
<< viali >>
rect 52 29 86 63
<< end >>
