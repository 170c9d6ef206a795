# ============================================================================
# sizing_nosize.lef  One macro without its SIZE line
# ============================================================================
VERSION 5.7 ;
MACRO sizing_nosize
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SYMMETRY Y ;
END sizing_nosize
END LIBRARY
