# maj3_x1 as first drawn, from wadsum/lef.py: A's Metal2 jumper over track 2
# covers the Via1 positions of B and C.

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.780 ;
END CoreSite

MACRO maj3_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN maj3_x1 0 0 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.400 1.105 1.610 ;
        RECT 2.245 1.400 2.710 1.610 ;
      LAYER Metal2 ;
        RECT 0.380 1.400 2.710 1.610 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.790 2.200 2.000 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.400 2.065 1.610 ;
    END
  END C
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.250 2.180 3.410 3.560 ;
        RECT 0.700 2.560 0.860 3.560 ;
        RECT 2.740 2.560 2.900 3.560 ;
        RECT 0.000 3.560 4.320 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.320 0.220 ;
        RECT 0.700 0.220 0.860 0.880 ;
        RECT 2.740 0.220 2.900 0.880 ;
        RECT 3.250 0.220 3.410 1.220 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.760 0.480 3.920 1.220 ;
        RECT 3.735 1.220 3.945 2.180 ;
        RECT 3.760 2.180 3.920 3.300 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.190 0.480 0.350 1.060 ;
      RECT 1.210 0.480 1.370 1.220 ;
      RECT 1.720 0.480 1.880 1.220 ;
      RECT 2.190 0.480 2.430 0.880 ;
      RECT 0.190 1.060 1.210 1.220 ;
      RECT 1.880 1.060 2.890 1.220 ;
      RECT 2.890 1.060 3.050 1.620 ;
      RECT 3.390 1.570 3.550 1.830 ;
      RECT 2.890 1.620 3.390 1.780 ;
      RECT 2.890 1.780 3.050 2.380 ;
      RECT 0.190 2.220 1.210 2.380 ;
      RECT 1.210 2.220 1.370 3.300 ;
      RECT 1.720 2.220 1.880 3.300 ;
      RECT 1.880 2.220 2.890 2.380 ;
      RECT 0.190 2.380 0.350 3.300 ;
      RECT 2.230 2.560 2.390 3.300 ;
  END
END maj3_x1

END LIBRARY
