# Ulvex slice site (flow/lef.tcl): 0.200 um (the width grid) by 31.200 um (the slice pitch)
VERSION 5.7 ;
SITE ulvex_slice
  CLASS CORE ;
  SYMMETRY X ;
  SIZE 0.200 BY 31.200 ;
END ulvex_slice
END LIBRARY
