* the window start-up with both n-wells on VDD: the same two pfet units, bodies on VDD
XSUA VBP VCN VSSU VDD dm_plain_pfet
XSUB VCP VB VSSU VDD dm_plain_pfet
