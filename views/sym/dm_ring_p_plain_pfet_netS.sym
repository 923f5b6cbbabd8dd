# dm_ring_p_plain_pfet_netS: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_ring_p_plain_pfet_netS guard ring
size_tracks 18 22
pin S inout right 1 4 16
pin G inout right 2 9 17
pin D inout right 3 13 18
pattern -cell dm_plain_pfet -polarity p -net S
wraps dm_plain_pfet at_tracks 3 3
