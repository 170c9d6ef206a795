# ============================================================================
# sizing_cell.lef  One macro of 7.2 by 7.56 um
# ============================================================================
VERSION 5.7 ;
MACRO sizing_cell
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.200 BY 7.560 ;
  SYMMETRY Y ;
END sizing_cell
END LIBRARY
