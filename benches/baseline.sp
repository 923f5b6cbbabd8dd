baseline: the documents' resistor-biased reference, VDD through R into a diode-connected nfet, at 3.3 V and 3.0 V
* The diode is 10 units of nfet_g5v0d10v5, W = 4 um and L = 4 um each: W/L = 10, as the documents' 10/1 device.
* R = (3.3 V - Vgs) / 100 uA at the diode's operating point, tt, 27 C, rounded to three figures (doc/baseline.md).
* The bench sets its own supply, 3.3 V and then 3.0 V, at every corner and not from {vdd}, because the figure is
* the documents' 3.3 V to 3.0 V step. Corners set process and temperature only.
Vdd vdd 0 DC 3.3
R1 vdd d 20.5k
XU0 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU1 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU2 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU3 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU4 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU5 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU6 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU7 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU8 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU9 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
.control
set numdgt=9
op
* each op starts a new plot, so the 3.3 V current is read back from this one by name
set first = $curplot
let i33_ua = -i(vdd) * 1e6
let vgs_v = v(d)
print i33_ua
print vgs_v
alter vdd dc = 3.0
op
let i30_ua = -i(vdd) * 1e6
let dii_pct = 100 * ({$first}.i33_ua - i30_ua) / {$first}.i33_ua
print i30_ua
print dii_pct
.endc
.end
