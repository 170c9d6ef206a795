# ============================================================================
# params.tcl  Default generator parameters of the yt library
# ============================================================================
#
# Widths and lengths in micrometres. A parameter file of the same form may be
# given to the generator in YT_PARAMS; it is read as data, one name and value
# a line, and never run as Tcl.

tail_w         0.60
tail_l         1.00
pair_w         0.60
pair_l         0.50
load_w         0.15
load_l         0.13
stack_depth    3
guard_width    0.30
copy_spacing   5.00
