magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 43 0 325 80
rect 43 2354 325 2434
<< xpolycontact >>
rect 43 80 325 512
rect 43 1922 325 2354
<< xpolyres >>
rect 43 512 325 1922
<< viali >>
rect 167 23 201 57
rect 167 2377 201 2411
<< metal1 >>
rect 146 11 222 69
rect 146 2365 222 2423
<< end >>
