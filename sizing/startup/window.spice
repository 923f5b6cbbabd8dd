* window start-up, the design in block/bmref.spice: one pfet unit from VBP and one from VCP to VSSU, each in a ring
* that ties its n-well to its source; 2 units
XSUA VBP VCN VSSU dm_ring_p_plain_pfet_netS
XSUB VCP VB VSSU dm_ring_p_plain_pfet_netS
