VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO clk_and2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN clk_and2_x1 0 0 ;
  SIZE 8.16 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 5.42 3 5.62 3.72 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 5.9 1.32 6.1 2.04 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 3.02 1.74 3.22 2.46 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 3.5 2.16 3.7 2.88 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.208 ;
    PORT
      LAYER Metal2 ;
        RECT 2.54 3.42 2.74 4.14 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.253 ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 2.58 0.82 3.3 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.253 ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 1.74 1.3 2.46 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 8.16 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.095 1.995 1.345 2.205 ;
      RECT 0.135 0.4 0.375 0.775 ;
      RECT 0.135 4.265 0.375 4.64 ;
      RECT 0.575 1.155 5.185 1.365 ;
      RECT 0.575 2.835 7.105 3.045 ;
      RECT 1.065 4.265 1.305 4.82 ;
      RECT 1.08 0.22 1.32 0.775 ;
      RECT 1.535 3.675 3.265 3.885 ;
      RECT 1.575 4.265 1.815 4.64 ;
      RECT 2.015 3.255 4.705 3.465 ;
      RECT 2.04 0.4 2.28 0.775 ;
      RECT 2.495 2.415 3.745 2.625 ;
      RECT 2.52 4.265 2.76 4.82 ;
      RECT 2.975 1.995 5.185 2.205 ;
      RECT 3 0.4 3.24 0.775 ;
      RECT 3.455 1.575 6.145 1.785 ;
      RECT 3.455 3.675 7.585 3.885 ;
      RECT 3.48 4.265 3.72 4.64 ;
      RECT 3.935 2.415 5.665 2.625 ;
      RECT 3.945 0.4 4.185 0.775 ;
      RECT 4.425 4.265 4.665 4.82 ;
      RECT 4.455 0.4 4.695 0.775 ;
      RECT 4.935 4.265 5.175 4.64 ;
      RECT 5.375 3.255 6.145 3.465 ;
      RECT 5.4 0.4 5.64 0.775 ;
      RECT 5.88 4.265 6.12 4.82 ;
      RECT 6.345 0.4 6.585 0.775 ;
      RECT 6.84 4.265 7.08 4.64 ;
      RECT 6.855 0.4 7.095 0.775 ;
      RECT 7.785 0.22 8.025 0.775 ;
    LAYER Metal2 ;
      RECT 0.14 0.4 0.34 4.64 ;
      RECT 1.58 1.115 1.78 4.64 ;
      RECT 2.06 0.4 2.26 3.505 ;
      RECT 3.02 0.4 3.22 1.405 ;
      RECT 3.5 3.635 3.7 4.64 ;
      RECT 3.98 0.4 4.18 2.665 ;
      RECT 4.46 0.4 4.66 3.505 ;
      RECT 4.94 1.115 5.14 4.64 ;
      RECT 5.42 0.4 5.62 2.665 ;
      RECT 6.38 0.4 6.58 3.925 ;
      RECT 6.86 0.4 7.06 4.64 ;
  END
END clk_and2_x1

MACRO clk_ao21_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN clk_ao21_x1 0 0 ;
  SIZE 8.16 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 3.5 2.16 3.7 2.88 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 3.98 2.16 4.18 2.88 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 2.54 1.74 2.74 2.46 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 3.02 1.32 3.22 2.04 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 0.9 1.3 1.62 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 3.42 1.78 4.14 ;
    END
  END C_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156 ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 3 0.82 3.72 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.276 ;
    PORT
      LAYER Metal2 ;
        RECT 6.38 1.74 6.58 2.46 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.276 ;
    PORT
      LAYER Metal2 ;
        RECT 6.86 0.9 7.06 1.62 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 8.16 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.135 0.22 0.375 0.775 ;
      RECT 0.135 4.265 0.375 4.82 ;
      RECT 0.575 1.155 1.345 1.365 ;
      RECT 0.575 3.255 2.305 3.465 ;
      RECT 1.055 1.995 2.785 2.205 ;
      RECT 1.055 2.835 6.625 3.045 ;
      RECT 1.065 4.265 1.305 4.64 ;
      RECT 1.535 3.675 3.265 3.885 ;
      RECT 1.56 0.4 1.8 0.775 ;
      RECT 1.575 4.265 1.815 4.82 ;
      RECT 2.015 2.415 3.745 2.625 ;
      RECT 2.495 1.155 6.145 1.365 ;
      RECT 2.495 3.255 7.585 3.465 ;
      RECT 2.505 4.265 2.745 4.64 ;
      RECT 2.52 0.4 2.76 0.775 ;
      RECT 2.975 1.575 6.625 1.785 ;
      RECT 3.015 4.265 3.255 4.64 ;
      RECT 3.48 0.22 3.72 0.775 ;
      RECT 3.935 2.415 5.665 2.625 ;
      RECT 3.945 4.265 4.185 4.82 ;
      RECT 4.415 1.995 6.625 2.205 ;
      RECT 4.425 0.4 4.665 0.775 ;
      RECT 4.455 4.265 4.695 4.64 ;
      RECT 4.935 0.4 5.175 0.775 ;
      RECT 5.385 4.265 5.625 4.82 ;
      RECT 5.88 0.4 6.12 0.775 ;
      RECT 5.895 4.265 6.135 4.64 ;
      RECT 6.815 1.155 8.065 1.365 ;
      RECT 6.84 0.22 7.08 0.775 ;
      RECT 6.84 4.265 7.08 4.82 ;
      RECT 7.785 0.4 8.025 0.775 ;
      RECT 7.785 4.265 8.025 4.64 ;
    LAYER Metal2 ;
      RECT 1.1 2.795 1.3 4.64 ;
      RECT 1.58 0.4 1.78 3.085 ;
      RECT 2.54 0.4 2.74 1.405 ;
      RECT 2.54 3.215 2.74 4.64 ;
      RECT 3.02 2.795 3.22 4.64 ;
      RECT 4.46 0.4 4.66 4.64 ;
      RECT 4.94 0.4 5.14 3.505 ;
      RECT 5.9 0.4 6.1 1.405 ;
      RECT 5.9 3.215 6.1 4.64 ;
      RECT 7.82 0.4 8.02 4.64 ;
  END
END clk_ao21_x1

MACRO clk_maj3_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN clk_maj3_x1 0 0 ;
  SIZE 10.56 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 5.9 2.58 6.1 3.3 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 6.38 1.74 6.58 2.46 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156 ;
    PORT
      LAYER Metal2 ;
        RECT 4.94 2.16 5.14 2.88 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156 ;
    PORT
      LAYER Metal2 ;
        RECT 5.42 0.9 5.62 1.62 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 1.32 0.82 2.04 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 1.32 1.3 2.04 ;
    END
  END C_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.13 ;
    PORT
      LAYER Metal2 ;
        RECT 4.46 3.42 4.66 4.14 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.253 ;
    PORT
      LAYER Metal2 ;
        RECT 8.78 1.74 8.98 2.46 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.253 ;
    PORT
      LAYER Metal2 ;
        RECT 9.26 2.16 9.46 2.88 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 10.56 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.095 1.155 5.185 1.365 ;
      RECT 0.095 1.575 0.865 1.785 ;
      RECT 0.135 0.4 0.375 0.775 ;
      RECT 1.055 1.575 1.825 1.785 ;
      RECT 1.08 0.22 1.32 0.775 ;
      RECT 2.015 1.575 8.065 1.785 ;
      RECT 2.04 0.4 2.28 0.775 ;
      RECT 2.495 2.415 5.185 2.625 ;
      RECT 2.975 1.995 6.145 2.205 ;
      RECT 3 0.4 3.24 0.775 ;
      RECT 3.455 2.835 6.145 3.045 ;
      RECT 3.935 3.255 9.985 3.465 ;
      RECT 3.96 0.4 4.2 0.775 ;
      RECT 3.96 4.265 4.2 4.64 ;
      RECT 4.415 3.675 5.665 3.885 ;
      RECT 4.92 0.4 5.16 0.775 ;
      RECT 4.92 4.265 5.16 4.82 ;
      RECT 5.375 1.155 7.585 1.365 ;
      RECT 5.855 3.675 9.025 3.885 ;
      RECT 5.88 0.4 6.12 0.775 ;
      RECT 5.88 4.265 6.12 4.64 ;
      RECT 6.335 1.995 7.105 2.205 ;
      RECT 6.84 0.4 7.08 0.775 ;
      RECT 6.84 4.265 7.08 4.82 ;
      RECT 7.775 2.415 9.505 2.625 ;
      RECT 7.785 0.4 8.025 0.775 ;
      RECT 7.785 4.265 8.025 4.64 ;
      RECT 8.295 0.4 8.535 0.775 ;
      RECT 8.295 4.265 8.535 4.64 ;
      RECT 8.735 1.995 10.465 2.205 ;
      RECT 9.24 0.22 9.48 0.775 ;
      RECT 9.24 4.265 9.48 4.82 ;
      RECT 10.185 0.4 10.425 0.775 ;
      RECT 10.185 4.265 10.425 4.64 ;
    LAYER Metal2 ;
      RECT 0.14 0.4 0.34 1.405 ;
      RECT 2.06 0.4 2.26 1.825 ;
      RECT 3.02 0.4 3.22 2.245 ;
      RECT 3.98 0.4 4.18 4.64 ;
      RECT 4.94 0.4 5.14 1.405 ;
      RECT 5.9 0.4 6.1 2.245 ;
      RECT 5.9 3.635 6.1 4.64 ;
      RECT 6.86 0.4 7.06 3.925 ;
      RECT 7.82 0.4 8.02 1.825 ;
      RECT 7.82 2.375 8.02 4.64 ;
      RECT 8.3 0.4 8.5 2.665 ;
      RECT 8.3 3.215 8.5 4.64 ;
      RECT 10.22 0.4 10.42 4.64 ;
  END
END clk_maj3_x1

MACRO clk_maj3_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN clk_maj3_x2 0 0 ;
  SIZE 10.56 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 5.9 2.58 6.1 3.3 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 6.38 1.74 6.58 2.46 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156 ;
    PORT
      LAYER Metal2 ;
        RECT 4.94 2.16 5.14 2.88 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156 ;
    PORT
      LAYER Metal2 ;
        RECT 5.42 0.9 5.62 1.62 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 1.32 0.82 2.04 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 1.32 1.3 2.04 ;
    END
  END C_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156 ;
    PORT
      LAYER Metal2 ;
        RECT 4.46 3.42 4.66 4.14 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.276 ;
    PORT
      LAYER Metal2 ;
        RECT 8.78 1.74 8.98 2.46 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.276 ;
    PORT
      LAYER Metal2 ;
        RECT 9.26 2.16 9.46 2.88 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 10.56 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.095 1.155 5.185 1.365 ;
      RECT 0.095 1.575 0.865 1.785 ;
      RECT 0.135 0.4 0.375 0.775 ;
      RECT 1.055 1.575 1.825 1.785 ;
      RECT 1.08 0.22 1.32 0.775 ;
      RECT 2.015 1.575 8.065 1.785 ;
      RECT 2.04 0.4 2.28 0.775 ;
      RECT 2.495 2.415 5.185 2.625 ;
      RECT 2.975 1.995 6.145 2.205 ;
      RECT 3 0.4 3.24 0.775 ;
      RECT 3.455 2.835 6.145 3.045 ;
      RECT 3.935 3.255 9.985 3.465 ;
      RECT 3.96 0.4 4.2 0.775 ;
      RECT 3.96 4.265 4.2 4.64 ;
      RECT 4.415 3.675 5.665 3.885 ;
      RECT 4.92 0.4 5.16 0.775 ;
      RECT 4.92 4.265 5.16 4.82 ;
      RECT 5.375 1.155 7.585 1.365 ;
      RECT 5.855 3.675 9.025 3.885 ;
      RECT 5.88 0.4 6.12 0.775 ;
      RECT 5.88 4.265 6.12 4.64 ;
      RECT 6.335 1.995 7.105 2.205 ;
      RECT 6.84 0.4 7.08 0.775 ;
      RECT 6.84 4.265 7.08 4.82 ;
      RECT 7.775 2.415 9.505 2.625 ;
      RECT 7.785 0.4 8.025 0.775 ;
      RECT 7.785 4.265 8.025 4.64 ;
      RECT 8.295 0.4 8.535 0.775 ;
      RECT 8.295 4.265 8.535 4.64 ;
      RECT 8.735 1.995 10.465 2.205 ;
      RECT 9.24 0.22 9.48 0.775 ;
      RECT 9.24 4.265 9.48 4.82 ;
      RECT 10.185 0.4 10.425 0.775 ;
      RECT 10.185 4.265 10.425 4.64 ;
    LAYER Metal2 ;
      RECT 0.14 0.4 0.34 1.405 ;
      RECT 2.06 0.4 2.26 1.825 ;
      RECT 3.02 0.4 3.22 2.245 ;
      RECT 3.98 0.4 4.18 4.64 ;
      RECT 4.94 0.4 5.14 1.405 ;
      RECT 5.9 0.4 6.1 2.245 ;
      RECT 5.9 3.635 6.1 4.64 ;
      RECT 6.86 0.4 7.06 3.925 ;
      RECT 7.82 0.4 8.02 1.825 ;
      RECT 7.82 2.375 8.02 4.64 ;
      RECT 8.3 0.4 8.5 2.665 ;
      RECT 8.3 3.215 8.5 4.64 ;
      RECT 10.22 0.4 10.42 4.64 ;
  END
END clk_maj3_x2

MACRO clk_nand2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN clk_nand2_x1 0 0 ;
  SIZE 8.16 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 4.94 2.58 5.14 3.3 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 5.42 2.16 5.62 2.88 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 3.02 2.16 3.22 2.88 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 3.5 2.16 3.7 2.88 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.208 ;
    PORT
      LAYER Metal2 ;
        RECT 2.54 3 2.74 3.72 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.253 ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 1.32 1.78 2.04 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.253 ;
    PORT
      LAYER Metal2 ;
        RECT 2.06 1.74 2.26 2.46 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 8.16 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.095 1.575 1.825 1.785 ;
      RECT 0.135 0.4 0.375 0.775 ;
      RECT 0.135 4.265 0.375 4.64 ;
      RECT 0.575 3.675 5.185 3.885 ;
      RECT 1.065 4.265 1.305 4.82 ;
      RECT 1.08 0.22 1.32 0.775 ;
      RECT 1.535 3.255 3.265 3.465 ;
      RECT 1.575 4.265 1.815 4.64 ;
      RECT 2.015 1.155 3.745 1.365 ;
      RECT 2.015 1.995 7.105 2.205 ;
      RECT 2.04 0.4 2.28 0.775 ;
      RECT 2.495 2.415 3.265 2.625 ;
      RECT 2.52 4.265 2.76 4.82 ;
      RECT 2.975 1.575 5.665 1.785 ;
      RECT 2.985 0.4 3.225 0.775 ;
      RECT 3.455 2.415 4.225 2.625 ;
      RECT 3.455 3.255 7.585 3.465 ;
      RECT 3.48 4.265 3.72 4.64 ;
      RECT 3.495 0.4 3.735 0.775 ;
      RECT 4.425 4.265 4.665 4.82 ;
      RECT 4.44 0.4 4.68 0.775 ;
      RECT 4.895 2.415 5.665 2.625 ;
      RECT 4.895 2.835 6.145 3.045 ;
      RECT 4.935 4.265 5.175 4.64 ;
      RECT 5.4 0.4 5.64 0.775 ;
      RECT 5.88 4.265 6.12 4.82 ;
      RECT 6.345 0.4 6.585 0.775 ;
      RECT 6.84 4.265 7.08 4.64 ;
      RECT 6.855 0.4 7.095 0.775 ;
      RECT 7.785 0.22 8.025 0.775 ;
    LAYER Metal2 ;
      RECT 0.14 0.4 0.34 4.64 ;
      RECT 1.58 3.635 1.78 4.64 ;
      RECT 2.06 0.4 2.26 1.405 ;
      RECT 3.02 0.4 3.22 1.825 ;
      RECT 3.5 0.4 3.7 1.405 ;
      RECT 3.5 3.215 3.7 4.64 ;
      RECT 4.46 0.4 4.66 3.925 ;
      RECT 4.94 3.635 5.14 4.64 ;
      RECT 5.42 0.4 5.62 1.825 ;
      RECT 6.38 0.4 6.58 3.505 ;
      RECT 6.86 0.4 7.06 4.64 ;
  END
END clk_nand2_x1

MACRO clk_nand2_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN clk_nand2_x2 0 0 ;
  SIZE 8.16 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 4.94 2.58 5.14 3.3 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 5.42 2.16 5.62 2.88 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 3.02 2.16 3.22 2.88 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 3.5 2.16 3.7 2.88 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.234 ;
    PORT
      LAYER Metal2 ;
        RECT 2.54 3 2.74 3.72 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.276 ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 1.32 1.78 2.04 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.276 ;
    PORT
      LAYER Metal2 ;
        RECT 2.06 1.74 2.26 2.46 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 8.16 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.095 1.575 1.825 1.785 ;
      RECT 0.135 0.4 0.375 0.775 ;
      RECT 0.135 4.265 0.375 4.64 ;
      RECT 0.575 3.675 5.185 3.885 ;
      RECT 1.065 4.265 1.305 4.82 ;
      RECT 1.08 0.22 1.32 0.775 ;
      RECT 1.535 3.255 3.265 3.465 ;
      RECT 1.575 4.265 1.815 4.64 ;
      RECT 2.015 1.155 3.745 1.365 ;
      RECT 2.015 1.995 7.105 2.205 ;
      RECT 2.04 0.4 2.28 0.775 ;
      RECT 2.495 2.415 3.265 2.625 ;
      RECT 2.52 4.265 2.76 4.82 ;
      RECT 2.975 1.575 5.665 1.785 ;
      RECT 2.985 0.4 3.225 0.775 ;
      RECT 3.455 2.415 4.225 2.625 ;
      RECT 3.455 3.255 7.585 3.465 ;
      RECT 3.48 4.265 3.72 4.64 ;
      RECT 3.495 0.4 3.735 0.775 ;
      RECT 4.425 4.265 4.665 4.82 ;
      RECT 4.44 0.4 4.68 0.775 ;
      RECT 4.895 2.415 5.665 2.625 ;
      RECT 4.895 2.835 6.145 3.045 ;
      RECT 4.935 4.265 5.175 4.64 ;
      RECT 5.4 0.4 5.64 0.775 ;
      RECT 5.88 4.265 6.12 4.82 ;
      RECT 6.345 0.4 6.585 0.775 ;
      RECT 6.84 4.265 7.08 4.64 ;
      RECT 6.855 0.4 7.095 0.775 ;
      RECT 7.785 0.22 8.025 0.775 ;
    LAYER Metal2 ;
      RECT 0.14 0.4 0.34 4.64 ;
      RECT 1.58 3.635 1.78 4.64 ;
      RECT 2.06 0.4 2.26 1.405 ;
      RECT 3.02 0.4 3.22 1.825 ;
      RECT 3.5 0.4 3.7 1.405 ;
      RECT 3.5 3.215 3.7 4.64 ;
      RECT 4.46 0.4 4.66 3.925 ;
      RECT 4.94 3.635 5.14 4.64 ;
      RECT 5.42 0.4 5.62 1.825 ;
      RECT 6.38 0.4 6.58 3.505 ;
      RECT 6.86 0.4 7.06 4.64 ;
  END
END clk_nand2_x2

MACRO clk_xor2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN clk_xor2_x1 0 0 ;
  SIZE 10.08 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156 ;
    PORT
      LAYER Metal2 ;
        RECT 2.06 1.74 2.26 2.46 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156 ;
    PORT
      LAYER Metal2 ;
        RECT 2.54 1.32 2.74 2.04 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 4.94 2.16 5.14 2.88 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    PORT
      LAYER Metal2 ;
        RECT 5.42 1.74 5.62 2.46 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.208 ;
    PORT
      LAYER Metal2 ;
        RECT 6.38 3 6.58 3.72 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.253 ;
    PORT
      LAYER Metal2 ;
        RECT 7.82 0.9 8.02 1.62 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.253 ;
    PORT
      LAYER Metal2 ;
        RECT 8.3 1.74 8.5 2.46 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 10.08 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.095 3.255 4.225 3.465 ;
      RECT 0.135 0.4 0.375 0.775 ;
      RECT 0.575 1.575 2.785 1.785 ;
      RECT 1.055 3.675 8.065 3.885 ;
      RECT 1.08 0.4 1.32 0.775 ;
      RECT 1.535 1.995 3.745 2.205 ;
      RECT 2.015 1.155 6.145 1.365 ;
      RECT 2.04 0.4 2.28 0.775 ;
      RECT 2.52 4.265 2.76 4.64 ;
      RECT 2.975 2.835 9.505 3.045 ;
      RECT 3 0.4 3.24 0.775 ;
      RECT 3.48 4.265 3.72 4.82 ;
      RECT 3.96 0.4 4.2 0.775 ;
      RECT 4.415 1.995 5.665 2.205 ;
      RECT 4.425 4.265 4.665 4.64 ;
      RECT 4.895 1.575 6.625 1.785 ;
      RECT 4.895 2.415 5.665 2.625 ;
      RECT 4.92 0.4 5.16 0.775 ;
      RECT 4.935 4.265 5.175 4.64 ;
      RECT 5.375 3.255 7.105 3.465 ;
      RECT 5.865 0.4 6.105 0.775 ;
      RECT 5.88 4.265 6.12 4.82 ;
      RECT 6.375 0.4 6.615 0.775 ;
      RECT 6.825 4.265 7.065 4.64 ;
      RECT 7.32 0.22 7.56 0.775 ;
      RECT 7.335 4.265 7.575 4.82 ;
      RECT 7.775 1.155 9.025 1.365 ;
      RECT 8.255 1.995 9.025 2.205 ;
      RECT 8.265 0.4 8.505 0.775 ;
      RECT 8.265 4.265 8.505 4.64 ;
      RECT 8.775 0.4 9.015 0.775 ;
      RECT 8.775 4.265 9.015 4.64 ;
      RECT 9.705 0.22 9.945 0.775 ;
      RECT 9.705 4.265 9.945 4.82 ;
    LAYER Metal2 ;
      RECT 0.14 0.4 0.34 3.505 ;
      RECT 1.1 0.4 1.3 3.925 ;
      RECT 2.06 0.4 2.26 1.405 ;
      RECT 2.54 3.635 2.74 4.64 ;
      RECT 3.02 0.4 3.22 3.085 ;
      RECT 3.98 0.4 4.18 3.505 ;
      RECT 4.46 2.795 4.66 4.64 ;
      RECT 4.94 0.4 5.14 1.825 ;
      RECT 4.94 3.635 5.14 4.64 ;
      RECT 5.9 0.4 6.1 1.405 ;
      RECT 6.38 0.4 6.58 1.825 ;
      RECT 6.86 2.795 7.06 4.64 ;
      RECT 8.3 0.4 8.5 1.74 ;
      RECT 8.3 2.46 8.5 4.64 ;
      RECT 8.78 0.4 8.98 4.64 ;
  END
END clk_xor2_x1

MACRO clk_xor2_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN clk_xor2_x2 0 0 ;
  SIZE 10.08 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.26 ;
    PORT
      LAYER Metal2 ;
        RECT 3.98 2.16 4.18 2.88 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.26 ;
    PORT
      LAYER Metal2 ;
        RECT 4.46 2.58 4.66 3.3 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.13 ;
    PORT
      LAYER Metal2 ;
        RECT 6.86 2.16 7.06 2.88 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.13 ;
    PORT
      LAYER Metal2 ;
        RECT 7.34 2.58 7.54 3.3 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.26 ;
    PORT
      LAYER Metal2 ;
        RECT 4.94 3.42 5.14 4.14 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.345 ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 3.42 0.82 4.14 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.345 ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 1.74 1.3 2.46 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 10.08 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.095 3.675 0.865 3.885 ;
      RECT 0.135 0.4 0.375 1.34 ;
      RECT 0.135 4.265 0.375 4.64 ;
      RECT 0.575 3.255 6.145 3.465 ;
      RECT 1.055 1.995 2.305 2.205 ;
      RECT 1.08 0.22 1.32 1.34 ;
      RECT 1.08 4.265 1.32 4.82 ;
      RECT 1.535 3.675 4.705 3.885 ;
      RECT 2.025 0.4 2.265 1.34 ;
      RECT 2.025 4.265 2.265 4.64 ;
      RECT 2.495 1.575 6.625 1.785 ;
      RECT 2.535 0.4 2.775 1.34 ;
      RECT 2.535 4.265 2.775 4.64 ;
      RECT 2.975 2.835 5.185 3.045 ;
      RECT 3.48 0.4 3.72 1.34 ;
      RECT 3.48 4.265 3.72 4.82 ;
      RECT 3.935 2.415 6.145 2.625 ;
      RECT 4.415 1.995 9.985 2.205 ;
      RECT 4.44 0.4 4.68 1.34 ;
      RECT 4.44 4.265 4.68 4.64 ;
      RECT 4.895 3.675 8.545 3.885 ;
      RECT 5.385 4.265 5.625 4.82 ;
      RECT 5.4 0.4 5.64 1.34 ;
      RECT 5.895 4.265 6.135 4.64 ;
      RECT 6.36 0.4 6.6 1.34 ;
      RECT 6.815 2.415 9.505 2.625 ;
      RECT 6.815 2.835 7.585 3.045 ;
      RECT 6.84 4.265 7.08 4.82 ;
      RECT 7.295 1.575 9.025 1.785 ;
      RECT 7.305 0.4 7.545 1.34 ;
      RECT 7.815 0.22 8.055 1.34 ;
      RECT 8.76 0.4 9 1.34 ;
      RECT 9.705 0.4 9.945 1.34 ;
    LAYER Metal2 ;
      RECT 0.14 0.4 0.34 4.64 ;
      RECT 2.06 0.4 2.26 4.64 ;
      RECT 2.54 0.4 2.74 1.825 ;
      RECT 2.54 3.215 2.74 4.64 ;
      RECT 3.5 0.4 3.7 3.925 ;
      RECT 4.46 0.4 4.66 2.245 ;
      RECT 4.46 3.635 4.66 4.64 ;
      RECT 5.42 0.4 5.62 3.505 ;
      RECT 5.9 3.215 6.1 4.64 ;
      RECT 6.38 0.4 6.58 1.825 ;
      RECT 7.34 0.4 7.54 1.825 ;
      RECT 8.78 0.4 8.98 1.825 ;
      RECT 9.74 0.4 9.94 2.245 ;
  END
END clk_xor2_x2

MACRO tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN tap 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.44 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.59 0.22 0.85 0.47 ;
      RECT 0.59 4.42 0.85 4.82 ;
  END
END tap

MACRO fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fill_1 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 0.48 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
    END
  END VSS
END fill_1

MACRO fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fill_2 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 0.96 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
END fill_2

MACRO fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fill_4 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.92 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
END fill_4

MACRO endcap_left
  CLASS ENDCAP PRE ;
  ORIGIN 0 0 ;
  FOREIGN endcap_left 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 0.48 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
    END
  END VSS
END endcap_left

MACRO endcap_right
  CLASS ENDCAP POST ;
  ORIGIN 0 0 ;
  FOREIGN endcap_right 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 0.48 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
    END
  END VSS
END endcap_right

END LIBRARY
