# ============================================================================
# params.tcl  Default generator parameters of the yt library
# ============================================================================
#
# Widths and lengths in micrometres. A parameter file of the same form may be
# given to the generator in YT_PARAMS; it is read as data, one name and value
# a line, and never run as Tcl.

# Tail of every logic cell, with a width of its own in yt_maj3_x1
tail_w         0.60
tail_l         8.00
maj3_tail_w    0.62

# Pair of the one-level cells, yt_buf_x1
pair_w         0.22
pair_l         0.38

# Levels of yt_maj3_x1, the A pair, both B pairs and the C pair. Each device
# of a level is drawn as level*_series fingers in series, and W and L are
# those of one finger.
level1_w       0.34
level1_l       0.49
level1_series  3
level2_w       0.15
level2_l       0.69
level2_series  3
level3_w       0.43
level3_l       0.65
level3_series  3

# Loads of every logic cell, longer in yt_maj3_x1, so that its swing holds
# where its three levels steer less of the tail current than the buffer
load_w         1.40
load_l         2.80
maj3_load_l    3.11

# Stack, guard ring and copy spacing
stack_depth    3
guard_width    0.30
copy_spacing   5.00
