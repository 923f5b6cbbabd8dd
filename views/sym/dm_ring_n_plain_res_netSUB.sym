# dm_ring_n_plain_res_netSUB: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_ring_n_plain_res_netSUB guard ring
size_tracks 12 36
pin A inout right 1 6 5
pin B inout right 2 6 31
pin SUB inout right 3 5 18
pattern -cell dm_plain_res -polarity n -net SUB
wraps dm_plain_res at_tracks 4 4
