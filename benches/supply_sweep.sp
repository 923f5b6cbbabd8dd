supply_sweep: output 1 current of bmref in one continuous sweep of VDD from 3.0 V to 3.6 V at Vout = 1.5 V
Xdut vdd 0 iout1 iout2 iout3 iout4 0 bmref
Vdd vdd 0 {vdd}
Vo1 iout1 0 1.5
Vo2 iout2 0 1.5
Vo3 iout3 0 1.5
Vo4 iout4 0 1.5
.nodeset v(xdut.vbn)=1.1 v(xdut.vcn)=1.9 v(xdut.vbp)={vdd-1.4} v(xdut.vcp)={vdd-1.8} v(xdut.vb)=1.25 v(xdut.vin)=1.0
.control
* At ss and 125 C most points of the sweep miss ngspice's continuation from the point before and are solved again
* from the nodeset. The dynamic gmin stepping of that second solve put single points into other states (183 uA at
* 3.57 V, or no current at steps of 2 mV), so source stepping takes its place.
option gminsteps=0
set numdgt=10

* Solved to tighter tolerances than the defaults, at which the solver's error is of the size of the cold corners'
* figures. Source stepping fails at the supply bench's own tolerances and leaves a point in the zero state.
option reltol=1e-5 abstol=1e-14 vntol=1e-10
dc vdd 3.0 3.6 0.01
let supply = v(vdd)
let current = abs(i(vo1)) * 1e6
if vecmin(current) < dead_ua
  echo "sweep_dead: IOUT1 carries under the guard current at some VDD point, no figure"
else
  let points = length(current)
  let k = 0
  while k < points
    let vdd_v = supply[k]
    let iout_ua = current[k]
    print vdd_v
    print iout_ua
    let k = k + 1
  end
end
.endc
.end
