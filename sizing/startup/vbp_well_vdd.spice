* the window start-up with the VBP unit's n-well on VDD and the VCP unit's on its source
XSUA VBP VCN VSSU VDD dm_plain_pfet
XSUB VCP VB VSSU dm_ring_p_plain_pfet_netS
