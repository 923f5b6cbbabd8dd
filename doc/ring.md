# Guard ring

`dm::ring` in lib/ring.tcl closes a guard ring of one track around an array or around any hand-drawn cell. A
p-tap ring surrounds nfet arrays and resistors and is tied to the ground net. An n-tap ring in n-well surrounds
pfet arrays and is tied to the supply net. The ring is drawn from the leaf pieces dm_ptap_* and dm_ntap_*.

The edge pieces carry one licon and one mcon each, and the corner pieces carry none. Where a via1 of the ring
net's bus lands on a side of the ring, the two side pieces under it are drawn without cuts, so that no mcon lies
under the via1.

## Ports of a wrapped cell

| port | role |
|---|---|
| the wrapped cell's ports | as labelled on met2 in the cell |
| the ring net | the port named by -net, which the ring is tied to |

## Arguments of the wrapper

| argument | meaning |
|---|---|
| -cell | a Magic cell in leaf/ with a FIXED_BBOX of whole tracks, met2 port labels centred on track crossings, and a subcircuit in leaf/CELL.spice whose last port may be the body |
| -polarity n or p | p-tap ring, or n-tap ring in n-well |
| -net | the port that the ring is tied to |

The wrapped cell sits one track inside the ring, and the outline follows the halo rules of the array engine.

The polarity must suit the devices that the wrapped cell's subcircuit in leaf/CELL.spice names. A p-tap ring
(-polarity n) wraps nfet and res_xhigh_po devices, and an n-tap ring (-polarity p) wraps pfet devices. A cell that
holds both kinds, no device, or a device of another model is refused for either polarity, and so is a cell without
a subcircuit file.
