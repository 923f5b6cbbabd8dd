# dm_ring_n_plain_nfet_netS: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_ring_n_plain_nfet_netS guard ring
size_tracks 20 24
pin S inout right 1 5 17
pin G inout right 2 10 18
pin D inout right 3 14 19
pattern -cell dm_plain_nfet -polarity n -net S
wraps dm_plain_nfet at_tracks 4 4
