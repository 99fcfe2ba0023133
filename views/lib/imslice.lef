VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cmos2dcvs
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cmos2dcvs 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2262 ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 1.74 0.82 2.46 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4002 ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 1.74 1.3 2.46 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2262 ;
    ANTENNADIFFAREA 0.4002 ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 1.32 1.78 2.04 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 2.4 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.095 1.575 1.825 1.785 ;
      RECT 0.095 1.995 0.865 2.205 ;
      RECT 0.135 0.4 0.375 1 ;
      RECT 0.135 3.7 0.375 4.64 ;
      RECT 1.055 1.995 2.305 2.205 ;
      RECT 1.08 0.22 1.32 1 ;
      RECT 1.08 3.7 1.32 4.82 ;
      RECT 2.025 0.4 2.265 1 ;
      RECT 2.025 3.7 2.265 4.64 ;
    LAYER Metal2 ;
      RECT 0.14 0.4 0.34 4.64 ;
      RECT 2.06 0.4 2.26 4.64 ;
  END
END cmos2dcvs

MACRO cmos2diff
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cmos2diff 0 0 ;
  SIZE 3.84 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.169 ;
    PORT
      LAYER Metal2 ;
        RECT 2.06 1.32 2.26 2.04 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.115 ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 1.74 0.82 2.46 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.115 ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 0.9 1.3 1.62 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 3.84 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.095 1.995 0.865 2.205 ;
      RECT 0.135 0.4 0.375 0.775 ;
      RECT 0.575 1.575 1.825 1.785 ;
      RECT 1.055 1.155 3.745 1.365 ;
      RECT 1.065 0.22 1.305 0.775 ;
      RECT 1.56 4.265 1.8 4.64 ;
      RECT 1.575 0.4 1.815 0.775 ;
      RECT 2.015 1.575 3.265 1.785 ;
      RECT 2.52 0.22 2.76 0.775 ;
      RECT 2.52 4.265 2.76 4.82 ;
      RECT 3.465 0.4 3.705 0.775 ;
    LAYER Metal2 ;
      RECT 0.14 0.4 0.34 2.245 ;
      RECT 1.58 0.4 1.78 4.64 ;
      RECT 3.5 0.4 3.7 1.405 ;
  END
END cmos2diff

MACRO dcvs_buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvs_buf_x2 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.13 ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 1.74 0.82 2.46 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.13 ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 1.32 1.3 2.04 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0754 ;
    ANTENNADIFFAREA 0.3634 ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 2.58 1.78 3.3 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0754 ;
    ANTENNADIFFAREA 0.3634 ;
    PORT
      LAYER Metal2 ;
        RECT 2.06 2.16 2.26 2.88 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 2.4 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.095 2.835 1.825 3.045 ;
      RECT 0.135 0.4 0.375 1.34 ;
      RECT 0.135 4.265 0.375 4.64 ;
      RECT 0.575 1.575 1.345 1.785 ;
      RECT 0.575 1.995 1.825 2.205 ;
      RECT 0.575 2.415 2.305 2.625 ;
      RECT 1.08 0.22 1.32 1.34 ;
      RECT 1.08 4.265 1.32 4.82 ;
      RECT 2.025 0.4 2.265 1.34 ;
      RECT 2.025 4.265 2.265 4.64 ;
    LAYER Metal2 ;
      RECT 0.14 0.4 0.34 4.64 ;
      RECT 2.06 0.4 2.26 2.16 ;
      RECT 2.06 2.88 2.26 4.64 ;
  END
END dcvs_buf_x2

MACRO dcvs_buf_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvs_buf_x4 0 0 ;
  SIZE 4.32 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.26 ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 1.32 1.78 2.04 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.26 ;
    PORT
      LAYER Metal2 ;
        RECT 2.06 1.32 2.26 2.04 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1508 ;
    ANTENNADIFFAREA 0.7268 ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 2.58 0.82 3.3 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1508 ;
    ANTENNADIFFAREA 0.7268 ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 2.16 1.3 2.88 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 4.32 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.135 0.22 0.375 1.34 ;
      RECT 0.135 4.265 0.375 4.82 ;
      RECT 0.575 1.575 1.825 1.785 ;
      RECT 0.575 2.835 3.265 3.045 ;
      RECT 1.055 2.415 3.745 2.625 ;
      RECT 1.08 0.4 1.32 1.34 ;
      RECT 1.08 4.265 1.32 4.64 ;
      RECT 2.015 1.575 3.745 1.785 ;
      RECT 2.04 0.22 2.28 1.34 ;
      RECT 2.04 4.265 2.28 4.82 ;
      RECT 3 0.4 3.24 1.34 ;
      RECT 3 4.265 3.24 4.64 ;
      RECT 3.945 0.22 4.185 1.34 ;
      RECT 3.945 4.265 4.185 4.82 ;
    LAYER Metal2 ;
      RECT 1.1 0.4 1.3 2.16 ;
      RECT 1.1 2.88 1.3 4.64 ;
      RECT 3.02 0.4 3.22 4.64 ;
  END
END dcvs_buf_x4

MACRO dcvs_maj3_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvs_maj3_x1 0 0 ;
  SIZE 8.16 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.13 ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 1.32 1.78 2.04 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.13 ;
    PORT
      LAYER Metal2 ;
        RECT 2.06 2.16 2.26 2.88 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.26 ;
    PORT
      LAYER Metal2 ;
        RECT 4.46 1.74 4.66 2.46 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.26 ;
    PORT
      LAYER Metal2 ;
        RECT 4.94 2.16 5.14 2.88 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.13 ;
    PORT
      LAYER Metal2 ;
        RECT 6.38 3 6.58 3.72 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.13 ;
    PORT
      LAYER Metal2 ;
        RECT 6.86 1.32 7.06 2.04 ;
    END
  END C_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039 ;
    ANTENNADIFFAREA 0.529 ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 3.42 0.82 4.14 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039 ;
    ANTENNADIFFAREA 0.529 ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 3 1.3 3.72 ;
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
      RECT 0.095 2.835 6.145 3.045 ;
      RECT 0.135 0.4 0.375 1.34 ;
      RECT 0.575 1.995 4.705 2.205 ;
      RECT 0.575 3.675 3.265 3.885 ;
      RECT 0.6 4.265 0.84 4.82 ;
      RECT 1.055 1.575 1.825 1.785 ;
      RECT 1.055 3.255 2.305 3.465 ;
      RECT 1.08 0.4 1.32 1.34 ;
      RECT 1.545 4.265 1.785 4.64 ;
      RECT 2.015 1.575 5.185 1.785 ;
      RECT 2.015 2.415 2.785 2.625 ;
      RECT 2.04 0.4 2.28 1.34 ;
      RECT 2.055 4.265 2.295 4.64 ;
      RECT 3 0.4 3.24 1.34 ;
      RECT 3 4.265 3.24 4.82 ;
      RECT 3.455 2.415 5.665 2.625 ;
      RECT 3.935 3.675 8.065 3.885 ;
      RECT 3.96 0.4 4.2 1.34 ;
      RECT 4.92 0.4 5.16 1.34 ;
      RECT 5.88 0.4 6.12 1.34 ;
      RECT 6.335 3.255 7.105 3.465 ;
      RECT 6.815 1.575 7.585 1.785 ;
      RECT 6.84 0.22 7.08 1.34 ;
      RECT 7.785 0.4 8.025 1.34 ;
    LAYER Metal2 ;
      RECT 0.14 0.4 0.34 3.085 ;
      RECT 1.1 0.4 1.3 3 ;
      RECT 1.58 3.635 1.78 4.64 ;
      RECT 2.06 0.4 2.26 1.825 ;
      RECT 2.06 3.215 2.26 4.64 ;
      RECT 3.02 0.4 3.22 3.925 ;
      RECT 3.98 0.4 4.18 3.925 ;
      RECT 4.94 0.4 5.14 1.825 ;
      RECT 5.9 0.4 6.1 3.085 ;
      RECT 7.82 0.4 8.02 3.925 ;
  END
END dcvs_maj3_x1

MACRO dcvs_maj3_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvs_maj3_x2 0 0 ;
  SIZE 8.16 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1365 ;
    PORT
      LAYER Metal2 ;
        RECT 2.535 2.375 2.745 3.085 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1365 ;
    PORT
      LAYER Metal2 ;
        RECT 3.015 2.375 3.225 3.085 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.273 ;
    PORT
      LAYER Metal2 ;
        RECT 3.975 2.375 4.185 3.085 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.273 ;
    PORT
      LAYER Metal2 ;
        RECT 4.455 3.215 4.665 3.925 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1365 ;
    PORT
      LAYER Metal2 ;
        RECT 7.335 1.955 7.545 2.665 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1365 ;
    PORT
      LAYER Metal2 ;
        RECT 7.815 2.375 8.025 3.085 ;
    END
  END C_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0416 ;
    ANTENNADIFFAREA 0.5566 ;
    PORT
      LAYER Metal2 ;
        RECT 2.055 3.215 2.265 3.925 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0416 ;
    ANTENNADIFFAREA 0.5566 ;
    PORT
      LAYER Metal2 ;
        RECT 2.535 4.055 2.745 4.765 ;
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
      POLYGON 0.15 0.71 0.15 0.735 0.135 0.735 0.135 0.945 0.15 0.945 0.15 1.99 0.36 1.99 0.36 0.945 0.865 0.945 0.865 0.735 0.36 0.735 0.36 0.71 ;
      POLYGON 0.355 3.9 0.355 4.095 0.135 4.095 0.135 4.82 0.345 4.82 0.345 4.33 0.565 4.33 0.565 3.9 ;
      POLYGON 0.575 2.415 0.575 2.625 1.095 2.625 1.095 3.045 3.975 3.045 3.975 3.465 4.705 3.465 4.705 3.255 4.185 3.255 4.185 3.045 4.225 3.045 4.225 2.835 1.305 2.835 1.305 2.415 ;
      POLYGON 0.575 2.835 0.575 3.045 0.615 3.045 0.615 3.255 0.575 3.255 0.575 3.465 0.865 3.465 0.865 3.255 0.825 3.255 0.825 3.045 0.865 3.045 0.865 2.835 ;
      POLYGON 1.095 3.255 1.095 3.9 1.08 3.9 1.08 4.33 1.29 4.33 1.29 4.305 1.305 4.305 1.305 3.465 2.055 3.465 2.055 3.675 2.015 3.675 2.015 3.885 2.305 3.885 2.305 3.675 2.265 3.675 2.265 3.465 3.015 3.465 3.015 3.675 2.975 3.675 2.975 3.885 3.265 3.885 3.265 3.675 3.225 3.675 3.225 3.255 ;
      POLYGON 1.095 0.71 1.095 1.99 1.305 1.99 1.305 1.785 1.825 1.785 1.825 1.575 1.305 1.575 1.305 0.71 ;
      RECT 1.535 2.415 2.305 2.625 ;
      POLYGON 1.59 3.9 1.59 4.095 1.535 4.095 1.535 4.305 1.59 4.305 1.59 4.33 1.8 4.33 1.8 4.305 1.825 4.305 1.825 4.095 1.8 4.095 1.8 3.9 ;
      POLYGON 2.055 0.71 2.055 1.99 2.265 1.99 2.265 0.945 2.785 0.945 2.785 0.735 2.265 0.735 2.265 0.71 ;
      RECT 2.495 2.415 3.265 2.625 ;
      RECT 2.535 3.9 2.745 4.82 ;
      POLYGON 3.015 0.71 3.015 1.99 3.225 1.99 3.225 1.785 3.495 1.785 3.495 2.415 3.455 2.415 3.455 2.625 3.745 2.625 3.745 2.415 3.705 2.415 3.705 1.575 3.225 1.575 3.225 0.71 ;
      POLYGON 3.455 3.255 3.455 3.465 3.495 3.465 3.495 3.885 5.185 3.885 5.185 3.675 3.705 3.675 3.705 3.465 3.745 3.465 3.745 3.255 ;
      POLYGON 3.975 0.71 3.975 1.99 4.185 1.99 4.185 1.785 4.455 1.785 4.455 3.045 7.105 3.045 7.105 2.835 4.665 2.835 4.665 1.575 4.185 1.575 4.185 0.71 ;
      POLYGON 4.935 0.71 4.935 0.735 4.415 0.735 4.415 0.945 4.935 0.945 4.935 1.99 5.145 1.99 5.145 0.71 ;
      RECT 4.895 2.415 5.665 2.625 ;
      POLYGON 5.895 0.71 5.895 1.575 5.375 1.575 5.375 1.785 5.895 1.785 5.895 1.99 6.105 1.99 6.105 0.71 ;
      RECT 6.335 2.415 7.585 2.625 ;
      RECT 6.855 0.22 7.065 1.99 ;
      POLYGON 7.8 0.71 7.8 1.155 7.295 1.155 7.295 1.365 7.8 1.365 7.8 1.99 8.01 1.99 8.01 1.365 8.025 1.365 8.025 1.155 8.01 1.155 8.01 0.71 ;
      RECT 7.295 2.835 8.065 3.045 ;
    LAYER Metal2 ;
      POLYGON 0.615 0.695 0.615 0.985 0.825 0.985 0.825 0.945 1.095 0.945 1.095 0.985 1.305 0.985 1.305 0.945 1.575 0.945 1.575 0.985 1.785 0.985 1.785 0.945 2.055 0.945 2.055 1.825 2.265 1.825 2.265 1.785 2.535 1.785 2.535 1.825 2.745 1.825 2.745 1.785 3.015 1.785 3.015 1.825 3.225 1.825 3.225 1.785 3.495 1.785 3.495 1.825 3.705 1.825 3.705 1.785 3.975 1.785 3.975 1.825 4.185 1.825 4.185 1.785 4.455 1.785 4.455 1.825 4.665 1.825 4.665 1.785 4.935 1.785 4.935 1.825 5.145 1.825 5.145 1.785 5.415 1.785 5.415 1.825 5.625 1.825 5.625 1.535 5.415 1.535 5.415 1.575 5.145 1.575 5.145 1.535 4.935 1.535 4.935 1.575 4.665 1.575 4.665 1.535 4.455 1.535 4.455 1.575 4.185 1.575 4.185 1.535 3.975 1.535 3.975 1.575 3.705 1.575 3.705 1.535 3.495 1.535 3.495 1.575 3.225 1.575 3.225 1.535 3.015 1.535 3.015 1.575 2.745 1.575 2.745 1.535 2.535 1.535 2.535 1.575 2.265 1.575 2.265 0.695 2.055 0.695 2.055 0.735 1.785 0.735 1.785 0.695 1.575 0.695 1.575 0.735 1.305 0.735 1.305 0.695 1.095 0.695 1.095 0.735 0.825 0.735 0.825 0.695 ;
      POLYGON 1.575 1.535 1.575 2.835 1.305 2.835 1.305 2.795 1.095 2.795 1.095 2.835 0.825 2.835 0.825 2.795 0.615 2.795 0.615 3.085 0.825 3.085 0.825 3.045 1.095 3.045 1.095 3.085 1.305 3.085 1.305 3.045 1.575 3.045 1.575 4.765 1.785 4.765 1.785 4.725 2.055 4.725 2.055 4.765 2.265 4.765 2.265 4.725 2.535 4.725 2.535 4.515 2.265 4.515 2.265 4.475 2.055 4.475 2.055 4.515 1.785 4.515 1.785 1.535 ;
      POLYGON 2.055 2.375 2.055 2.665 2.265 2.665 2.265 2.625 2.535 2.625 2.535 2.415 2.265 2.415 2.265 2.375 ;
      POLYGON 2.535 0.695 2.535 0.985 2.745 0.985 2.745 0.945 3.015 0.945 3.015 0.985 3.225 0.985 3.225 0.945 3.495 0.945 3.495 0.985 3.705 0.985 3.705 0.945 3.975 0.945 3.975 0.985 4.185 0.985 4.185 0.945 4.455 0.945 4.455 0.985 4.665 0.985 4.665 0.695 4.455 0.695 4.455 0.735 4.185 0.735 4.185 0.695 3.975 0.695 3.975 0.735 3.705 0.735 3.705 0.695 3.495 0.695 3.495 0.735 3.225 0.735 3.225 0.695 3.015 0.695 3.015 0.735 2.745 0.735 2.745 0.695 ;
      POLYGON 3.495 2.375 3.495 3.675 3.225 3.675 3.225 3.635 3.015 3.635 3.015 3.925 3.225 3.925 3.225 3.885 3.495 3.885 3.495 3.925 3.705 3.925 3.705 2.375 ;
      RECT 4.935 2.375 5.145 3.925 ;
      POLYGON 6.855 1.115 6.855 3.085 7.065 3.085 7.065 1.365 7.335 1.365 7.335 1.405 7.545 1.405 7.545 1.115 7.335 1.115 7.335 1.155 7.065 1.155 7.065 1.115 ;
  END
END dcvs_maj3_x2

MACRO dcvs_nand2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvs_nand2_x1 0 0 ;
  SIZE 4.32 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0962 ;
    PORT
      LAYER Metal2 ;
        RECT 3.5 1.32 3.7 2.04 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0962 ;
    PORT
      LAYER Metal2 ;
        RECT 3.98 3 4.18 3.72 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0962 ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 1.32 0.82 2.04 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0962 ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 1.32 1.3 2.04 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.052 ;
    ANTENNADIFFAREA 0.2622 ;
    PORT
      LAYER Metal2 ;
        RECT 2.54 2.16 2.74 2.88 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.052 ;
    ANTENNADIFFAREA 0.4324 ;
    PORT
      LAYER Metal2 ;
        RECT 3.02 2.58 3.22 3.3 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 4.32 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.095 1.575 0.865 1.785 ;
      RECT 0.095 1.995 3.265 2.205 ;
      RECT 0.135 0.4 0.375 1 ;
      RECT 1.055 1.575 1.825 1.785 ;
      RECT 1.08 0.22 1.32 1 ;
      RECT 1.56 4.265 1.8 4.82 ;
      RECT 2.015 2.835 3.265 3.045 ;
      RECT 2.04 0.4 2.28 1 ;
      RECT 2.495 2.415 4.225 2.625 ;
      RECT 2.495 3.255 4.225 3.465 ;
      RECT 2.505 4.265 2.745 4.64 ;
      RECT 2.975 1.575 3.745 1.785 ;
      RECT 3 0.4 3.24 1 ;
      RECT 3.015 4.265 3.255 4.64 ;
      RECT 3.945 0.4 4.185 1 ;
      RECT 3.945 4.265 4.185 4.82 ;
    LAYER Metal2 ;
      RECT 0.14 0.4 0.34 2.245 ;
      RECT 2.06 0.4 2.26 3.085 ;
      RECT 2.54 2.88 2.74 4.64 ;
      RECT 3.02 0.4 3.22 2.245 ;
      RECT 3.02 3.3 3.22 4.64 ;
      RECT 3.98 0.4 4.18 2.665 ;
  END
END dcvs_nand2_x1

MACRO dcvs_nand2_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvs_nand2_x2 0 0 ;
  SIZE 4.32 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195 ;
    PORT
      LAYER Metal2 ;
        RECT 1.095 1.535 1.305 2.245 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195 ;
    PORT
      LAYER Metal2 ;
        RECT 1.575 1.115 1.785 1.825 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195 ;
    PORT
      LAYER Metal2 ;
        RECT 3.015 1.535 3.225 2.245 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195 ;
    PORT
      LAYER Metal2 ;
        RECT 3.495 1.955 3.705 2.665 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.104 ;
    ANTENNADIFFAREA 0.529 ;
    PORT
      LAYER Metal2 ;
        RECT 1.095 2.795 1.305 3.505 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.104 ;
    ANTENNADIFFAREA 0.874 ;
    PORT
      LAYER Metal2 ;
        RECT 1.575 3.635 1.785 4.345 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 4.32 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 0.15 0.71 0.15 1.575 0.135 1.575 0.135 2.625 0.615 2.625 0.615 3.255 0.575 3.255 0.575 3.465 1.575 3.465 1.575 3.885 1.59 3.885 1.59 4.25 1.8 4.25 1.8 3.65 1.785 3.65 1.785 3.255 0.825 3.255 0.825 2.415 0.345 2.415 0.345 1.785 0.36 1.785 0.36 0.71 ;
      POLYGON 0.355 3.65 0.355 4.095 0.135 4.095 0.135 4.82 0.345 4.82 0.345 4.305 0.565 4.305 0.565 3.65 ;
      RECT 0.575 1.995 1.345 2.205 ;
      POLYGON 1.095 0.71 1.095 0.735 1.055 0.735 1.055 0.945 1.095 0.945 1.095 1.65 1.305 1.65 1.305 0.945 1.345 0.945 1.345 0.735 1.305 0.735 1.305 0.71 ;
      POLYGON 1.08 3.65 1.08 4.095 1.055 4.095 1.055 4.305 1.345 4.305 1.345 4.095 1.29 4.095 1.29 3.65 ;
      POLYGON 1.535 1.575 1.535 1.785 1.575 1.785 1.575 1.995 1.535 1.995 1.535 2.205 1.825 2.205 1.825 1.995 1.785 1.995 1.785 1.785 1.825 1.785 1.825 1.575 ;
      POLYGON 2.055 0.71 2.055 3.255 2.015 3.255 2.015 3.465 2.305 3.465 2.305 3.255 2.265 3.255 2.265 0.71 ;
      POLYGON 2.495 1.995 2.495 2.205 2.535 2.205 2.535 2.625 3.745 2.625 3.745 2.415 2.745 2.415 2.745 2.205 2.785 2.205 2.785 1.995 ;
      RECT 2.535 3.65 2.745 4.82 ;
      RECT 2.975 1.995 3.745 2.205 ;
      RECT 3.015 0.22 3.225 1.65 ;
      POLYGON 3.96 0.71 3.96 0.735 3.455 0.735 3.455 0.945 3.96 0.945 3.96 1.65 4.17 1.65 4.17 0.945 4.185 0.945 4.185 0.735 4.17 0.735 4.17 0.71 ;
    LAYER Metal2 ;
      POLYGON 1.095 0.275 1.095 0.985 1.305 0.985 1.305 0.525 1.575 0.525 1.575 0.565 1.785 0.565 1.785 0.525 2.055 0.525 2.055 0.985 2.265 0.985 2.265 0.945 2.535 0.945 2.535 0.985 2.745 0.985 2.745 0.945 3.015 0.945 3.015 0.985 3.225 0.985 3.225 0.945 3.495 0.945 3.495 0.985 3.705 0.985 3.705 0.695 3.495 0.695 3.495 0.735 3.225 0.735 3.225 0.695 3.015 0.695 3.015 0.735 2.745 0.735 2.745 0.695 2.535 0.695 2.535 0.735 2.265 0.735 2.265 0.275 2.055 0.275 2.055 0.315 1.785 0.315 1.785 0.275 1.575 0.275 1.575 0.315 1.305 0.315 1.305 0.275 ;
      POLYGON 1.095 4.055 1.095 4.345 1.305 4.345 1.305 4.305 1.575 4.305 1.575 4.095 1.305 4.095 1.305 4.055 ;
      POLYGON 2.055 3.215 2.055 4.095 1.785 4.095 1.785 4.305 2.055 4.305 2.055 4.345 2.265 4.345 2.265 3.215 ;
  END
END dcvs_nand2_x2

MACRO dcvs_xor2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvs_xor2_x1 0 0 ;
  SIZE 6.24 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1924 ;
    PORT
      LAYER Metal2 ;
        RECT 4.46 1.32 4.66 2.04 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1924 ;
    PORT
      LAYER Metal2 ;
        RECT 4.94 3 5.14 3.72 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0962 ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 3 0.82 3.72 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0962 ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 3.42 1.3 4.14 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.052 ;
    ANTENNADIFFAREA 0.4324 ;
    PORT
      LAYER Metal2 ;
        RECT 3.02 3.42 3.22 4.14 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.052 ;
    ANTENNADIFFAREA 0.4324 ;
    PORT
      LAYER Metal2 ;
        RECT 3.5 2.16 3.7 2.88 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 6.24 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.095 2.835 4.225 3.045 ;
      RECT 0.135 0.4 0.375 1 ;
      RECT 0.575 3.255 1.825 3.465 ;
      RECT 0.575 3.675 1.345 3.885 ;
      RECT 1.08 0.22 1.32 1 ;
      RECT 2.015 1.995 6.145 2.205 ;
      RECT 2.04 0.4 2.28 1 ;
      RECT 2.495 1.575 4.705 1.785 ;
      RECT 2.52 4.265 2.76 4.82 ;
      RECT 2.975 3.675 4.225 3.885 ;
      RECT 3 0.4 3.24 1 ;
      RECT 3.455 2.415 5.185 2.625 ;
      RECT 3.455 3.255 5.665 3.465 ;
      RECT 3.465 4.265 3.705 4.64 ;
      RECT 3.96 0.4 4.2 1 ;
      RECT 3.975 4.265 4.215 4.64 ;
      RECT 4.92 0.4 5.16 1 ;
      RECT 4.92 4.265 5.16 4.82 ;
      RECT 5.865 0.4 6.105 1 ;
    LAYER Metal2 ;
      RECT 0.14 0.4 0.34 3.085 ;
      RECT 2.06 0.4 2.26 2.245 ;
      RECT 3.02 0.4 3.22 3.42 ;
      RECT 3.5 2.88 3.7 4.64 ;
      RECT 3.98 0.4 4.18 3.085 ;
      RECT 3.98 3.635 4.18 4.64 ;
      RECT 4.94 0.4 5.14 2.665 ;
      RECT 5.9 0.4 6.1 2.245 ;
  END
END dcvs_xor2_x1

MACRO dcvs_xor2_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvs_xor2_x2 0 0 ;
  SIZE 6.24 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.273 ;
    PORT
      LAYER Metal2 ;
        RECT 2.055 2.375 2.265 3.085 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.273 ;
    PORT
      LAYER Metal2 ;
        RECT 2.535 1.535 2.745 2.245 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1365 ;
    PORT
      LAYER Metal2 ;
        RECT 4.935 1.535 5.145 2.245 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1365 ;
    PORT
      LAYER Metal2 ;
        RECT 5.415 1.955 5.625 2.665 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0741 ;
    ANTENNADIFFAREA 0.6141 ;
    PORT
      LAYER Metal2 ;
        RECT 1.575 2.795 1.785 3.505 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0741 ;
    ANTENNADIFFAREA 0.6141 ;
    PORT
      LAYER Metal2 ;
        RECT 2.055 3.635 2.265 4.345 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 6.24 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 0.15 0.71 0.15 1.575 0.135 1.575 0.135 2.625 4.185 2.625 4.185 0.71 3.975 0.71 3.975 2.415 0.345 2.415 0.345 1.785 0.36 1.785 0.36 0.71 ;
      POLYGON 0.355 3.65 0.355 4.095 0.135 4.095 0.135 4.82 0.345 4.82 0.345 4.305 0.565 4.305 0.565 3.65 ;
      RECT 0.575 1.995 2.785 2.205 ;
      POLYGON 0.575 3.255 0.575 3.465 1.575 3.465 1.575 3.885 1.59 3.885 1.59 4.25 1.8 4.25 1.8 3.65 1.785 3.65 1.785 3.465 1.825 3.465 1.825 3.255 ;
      POLYGON 1.095 0.71 1.095 1.575 1.055 1.575 1.055 1.785 1.345 1.785 1.345 1.575 1.305 1.575 1.305 0.71 ;
      POLYGON 1.08 3.65 1.08 4.095 1.055 4.095 1.055 4.305 1.345 4.305 1.345 4.095 1.29 4.095 1.29 3.65 ;
      RECT 1.535 2.835 3.745 3.045 ;
      POLYGON 2.015 3.255 2.015 3.465 2.055 3.465 2.055 3.675 2.015 3.675 2.015 3.885 2.305 3.885 2.305 3.675 2.265 3.675 2.265 3.465 3.265 3.465 3.265 3.255 ;
      POLYGON 2.055 0.71 2.055 1.65 2.265 1.65 2.265 0.945 2.785 0.945 2.785 0.735 2.265 0.735 2.265 0.71 ;
      RECT 2.535 3.65 2.745 4.82 ;
      POLYGON 3.015 0.71 3.015 1.575 2.975 1.575 2.975 1.785 3.265 1.785 3.265 1.575 3.225 1.575 3.225 0.71 ;
      POLYGON 4.415 1.995 4.415 2.205 4.455 2.205 4.455 2.625 5.665 2.625 5.665 2.415 4.665 2.415 4.665 2.205 4.705 2.205 4.705 1.995 ;
      RECT 4.895 1.995 5.665 2.205 ;
      RECT 4.935 0.22 5.145 1.65 ;
      POLYGON 5.88 0.71 5.88 0.735 5.375 0.735 5.375 0.945 5.88 0.945 5.88 1.65 6.09 1.65 6.09 0.945 6.105 0.945 6.105 0.735 6.09 0.735 6.09 0.71 ;
    LAYER Metal2 ;
      RECT 1.095 1.535 1.305 3.505 ;
      POLYGON 1.095 4.055 1.095 4.345 1.305 4.345 1.305 4.305 1.575 4.305 1.575 4.345 1.785 4.345 1.785 4.305 2.055 4.305 2.055 4.095 1.785 4.095 1.785 4.055 1.575 4.055 1.575 4.095 1.305 4.095 1.305 4.055 ;
      POLYGON 2.535 0.695 2.535 0.985 2.745 0.985 2.745 0.945 3.015 0.945 3.015 0.985 3.225 0.985 3.225 0.945 3.495 0.945 3.495 0.985 3.705 0.985 3.705 0.945 3.975 0.945 3.975 0.985 4.185 0.985 4.185 0.945 4.455 0.945 4.455 0.985 4.665 0.985 4.665 0.945 4.935 0.945 4.935 0.985 5.145 0.985 5.145 0.945 5.415 0.945 5.415 0.985 5.625 0.985 5.625 0.695 5.415 0.695 5.415 0.735 5.145 0.735 5.145 0.695 4.935 0.695 4.935 0.735 4.665 0.735 4.665 0.695 4.455 0.695 4.455 0.735 4.185 0.735 4.185 0.695 3.975 0.695 3.975 0.735 3.705 0.735 3.705 0.695 3.495 0.695 3.495 0.735 3.225 0.735 3.225 0.695 3.015 0.695 3.015 0.735 2.745 0.735 2.745 0.695 ;
      RECT 3.015 1.535 3.225 3.505 ;
  END
END dcvs_xor2_x2

MACRO diff2cmos
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN diff2cmos 0 0 ;
  SIZE 3.84 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.065 ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 1.32 1.3 2.04 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.065 ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 0.9 1.78 1.62 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.184 ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 0.9 0.82 1.62 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 3.84 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.095 1.155 0.865 1.365 ;
      RECT 0.135 0.4 0.375 0.775 ;
      RECT 0.135 4.265 0.375 4.64 ;
      RECT 0.575 2.835 2.785 3.045 ;
      RECT 1.055 1.155 1.825 1.365 ;
      RECT 1.055 1.575 3.265 1.785 ;
      RECT 1.08 0.22 1.32 0.775 ;
      RECT 1.08 4.265 1.32 4.82 ;
      RECT 2.015 2.415 3.265 2.625 ;
      RECT 2.025 0.4 2.265 0.775 ;
      RECT 2.025 4.265 2.265 4.64 ;
      RECT 2.535 0.4 2.775 0.775 ;
      RECT 2.535 4.265 2.775 4.64 ;
      RECT 3.465 0.22 3.705 0.775 ;
      RECT 3.465 4.265 3.705 4.82 ;
    LAYER Metal2 ;
      RECT 0.14 0.4 0.34 4.64 ;
      RECT 2.06 0.4 2.26 4.64 ;
      RECT 2.54 0.4 2.74 4.64 ;
  END
END diff2cmos

MACRO dsl_load
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dsl_load 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039 ;
    ANTENNADIFFAREA 0.115 ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 3.42 1.3 4.14 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039 ;
    ANTENNADIFFAREA 0.115 ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 0.9 1.78 1.62 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.184 ;
    PORT
      LAYER Metal2 ;
        RECT 2.06 1.32 2.26 2.04 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.184 ;
    PORT
      LAYER Metal2 ;
        RECT 2.54 0.9 2.74 1.62 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 3.36 5.26 ;
    END
  END VDD
  PIN VREF
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.42 3.36 2.62 ;
    END
  END VREF
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.095 1.575 2.305 1.785 ;
      RECT 0.095 2.415 0.865 2.625 ;
      RECT 0.135 0.4 0.375 0.775 ;
      RECT 0.6 4.265 0.84 4.64 ;
      RECT 1.055 1.155 1.825 1.365 ;
      RECT 1.055 3.675 2.305 3.885 ;
      RECT 1.065 0.4 1.305 0.775 ;
      RECT 1.56 4.265 1.8 4.82 ;
      RECT 1.575 0.4 1.815 0.775 ;
      RECT 2.015 2.415 3.265 2.625 ;
      RECT 2.495 1.155 3.265 1.365 ;
      RECT 2.52 0.4 2.76 0.775 ;
      RECT 2.52 4.265 2.76 4.64 ;
    LAYER Metal2 ;
      RECT 0.14 0.4 0.34 1.825 ;
      RECT 0.14 2.16 0.34 2.88 ;
      RECT 0.62 1.535 0.82 4.64 ;
      RECT 1.1 0.4 1.3 3.42 ;
      RECT 1.58 0.4 1.78 0.9 ;
      RECT 2.54 0.4 2.74 0.9 ;
      RECT 2.54 1.62 2.74 4.64 ;
      RECT 3.02 2.16 3.22 2.88 ;
  END
END dsl_load

MACRO dsl_nand2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dsl_nand2_x1 0 0 ;
  SIZE 10.08 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039 ;
    ANTENNADIFFAREA 0.115 ;
    PORT
      LAYER Metal2 ;
        RECT 5.42 2.58 5.62 3.3 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039 ;
    ANTENNADIFFAREA 0.115 ;
    PORT
      LAYER Metal2 ;
        RECT 5.9 3.42 6.1 4.14 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039 ;
    ANTENNADIFFAREA 0.115 ;
    PORT
      LAYER Metal2 ;
        RECT 9.26 0.9 9.46 1.62 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039 ;
    ANTENNADIFFAREA 0.115 ;
    PORT
      LAYER Metal2 ;
        RECT 9.74 2.58 9.94 3.3 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.115 ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 0.9 0.82 1.62 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.23 ;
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
  PIN VREF
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.42 10.08 2.62 ;
    END
  END VREF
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
      RECT 0.095 1.155 0.865 1.365 ;
      RECT 0.135 0.4 0.375 0.775 ;
      RECT 0.575 2.415 4.705 2.625 ;
      RECT 1.055 1.155 4.225 1.365 ;
      RECT 1.055 1.995 3.265 2.205 ;
      RECT 1.08 0.4 1.32 0.775 ;
      RECT 1.535 3.255 8.545 3.465 ;
      RECT 2.04 0.22 2.28 0.775 ;
      RECT 2.495 1.575 9.025 1.785 ;
      RECT 3 0.4 3.24 0.775 ;
      RECT 3.455 1.995 7.105 2.205 ;
      RECT 3.945 0.4 4.185 0.775 ;
      RECT 4.44 4.265 4.68 4.64 ;
      RECT 4.455 0.4 4.695 0.775 ;
      RECT 4.895 2.415 5.665 2.625 ;
      RECT 4.895 3.675 6.145 3.885 ;
      RECT 5.375 2.835 7.585 3.045 ;
      RECT 5.385 0.4 5.625 0.775 ;
      RECT 5.4 4.265 5.64 4.82 ;
      RECT 5.855 1.155 9.505 1.365 ;
      RECT 5.895 0.4 6.135 0.775 ;
      RECT 6.335 2.415 7.585 2.625 ;
      RECT 6.345 4.265 6.585 4.64 ;
      RECT 6.825 0.4 7.065 0.775 ;
      RECT 6.855 4.265 7.095 4.64 ;
      RECT 7.335 0.4 7.575 0.775 ;
      RECT 7.775 2.415 8.545 2.625 ;
      RECT 7.785 4.265 8.025 4.82 ;
      RECT 8.265 0.4 8.505 0.775 ;
      RECT 8.295 4.265 8.535 4.64 ;
      RECT 8.735 2.415 9.505 2.625 ;
      RECT 8.735 2.835 9.985 3.045 ;
      RECT 8.775 0.4 9.015 0.775 ;
      RECT 9.24 4.265 9.48 4.82 ;
      RECT 9.705 0.4 9.945 0.775 ;
    LAYER Metal2 ;
      RECT 0.14 0.4 0.34 1.405 ;
      RECT 1.1 0.4 1.3 1.405 ;
      RECT 3.02 0.4 3.22 2.245 ;
      RECT 3.98 0.4 4.18 1.405 ;
      RECT 4.46 0.4 4.66 4.64 ;
      RECT 4.94 2.16 5.14 2.88 ;
      RECT 5.42 0.4 5.62 2.58 ;
      RECT 5.9 0.4 6.1 3.42 ;
      RECT 6.38 1.535 6.58 4.64 ;
      RECT 6.86 0.4 7.06 4.64 ;
      RECT 7.34 0.4 7.54 1.405 ;
      RECT 7.34 2.16 7.54 2.88 ;
      RECT 7.82 2.16 8.02 2.88 ;
      RECT 8.3 0.4 8.5 4.64 ;
      RECT 8.78 0.4 8.98 1.825 ;
      RECT 8.78 2.16 8.98 2.88 ;
      RECT 9.74 0.4 9.94 2.58 ;
  END
END dsl_nand2_x1

MACRO dsl_xor2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dsl_xor2_x1 0 0 ;
  SIZE 12.48 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039 ;
    ANTENNADIFFAREA 0.115 ;
    PORT
      LAYER Metal2 ;
        RECT 7.82 0.9 8.02 1.62 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039 ;
    ANTENNADIFFAREA 0.115 ;
    PORT
      LAYER Metal2 ;
        RECT 8.3 0.9 8.5 1.62 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039 ;
    ANTENNADIFFAREA 0.115 ;
    PORT
      LAYER Metal2 ;
        RECT 11.18 3 11.38 3.72 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039 ;
    ANTENNADIFFAREA 0.115 ;
    PORT
      LAYER Metal2 ;
        RECT 11.66 3.42 11.86 4.14 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.23 ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 3.42 1.3 4.14 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.23 ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 2.58 1.78 3.3 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 12.48 5.26 ;
    END
  END VDD
  PIN VREF
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.42 12.48 2.62 ;
    END
  END VREF
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12.48 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.095 3.255 4.225 3.465 ;
      RECT 0.135 0.4 0.375 0.775 ;
      RECT 0.575 1.575 10.465 1.785 ;
      RECT 1.055 2.835 1.825 3.045 ;
      RECT 1.055 3.675 3.265 3.885 ;
      RECT 1.08 0.4 1.32 0.775 ;
      RECT 1.535 1.995 9.025 2.205 ;
      RECT 2.015 1.155 6.145 1.365 ;
      RECT 2.04 0.4 2.28 0.775 ;
      RECT 3 0.4 3.24 0.775 ;
      RECT 3.96 0.4 4.2 0.775 ;
      RECT 4.415 3.675 10.945 3.885 ;
      RECT 4.92 0.22 5.16 0.775 ;
      RECT 5.375 2.835 10.945 3.045 ;
      RECT 5.855 2.415 7.105 2.625 ;
      RECT 5.865 0.4 6.105 0.775 ;
      RECT 6.375 0.4 6.615 0.775 ;
      RECT 6.84 4.265 7.08 4.64 ;
      RECT 7.295 1.155 8.065 1.365 ;
      RECT 7.295 3.255 11.425 3.465 ;
      RECT 7.305 0.4 7.545 0.775 ;
      RECT 7.785 4.265 8.025 4.82 ;
      RECT 7.815 0.4 8.055 0.775 ;
      RECT 8.255 1.155 9.505 1.365 ;
      RECT 8.255 2.415 9.505 2.625 ;
      RECT 8.295 4.265 8.535 4.64 ;
      RECT 8.745 0.4 8.985 0.775 ;
      RECT 9.24 4.265 9.48 4.82 ;
      RECT 9.255 0.4 9.495 0.775 ;
      RECT 9.695 2.415 10.465 2.625 ;
      RECT 10.185 0.4 10.425 0.775 ;
      RECT 10.185 4.265 10.425 4.64 ;
      RECT 10.695 0.4 10.935 0.775 ;
      RECT 10.695 4.265 10.935 4.64 ;
      RECT 11.135 2.415 12.385 2.625 ;
      RECT 11.135 3.675 11.905 3.885 ;
      RECT 11.64 0.4 11.88 0.775 ;
      RECT 11.64 4.265 11.88 4.82 ;
    LAYER Metal2 ;
      RECT 0.14 0.4 0.34 3.505 ;
      RECT 1.1 0.4 1.3 3.085 ;
      RECT 2.06 0.4 2.26 1.405 ;
      RECT 3.02 0.4 3.22 3.925 ;
      RECT 3.98 0.4 4.18 3.505 ;
      RECT 5.9 0.4 6.1 1.405 ;
      RECT 5.9 2.16 6.1 2.88 ;
      RECT 6.38 0.4 6.58 3.925 ;
      RECT 6.86 1.535 7.06 4.64 ;
      RECT 7.34 0.4 7.54 3.505 ;
      RECT 7.82 0.4 8.02 0.9 ;
      RECT 8.3 1.955 8.5 4.64 ;
      RECT 8.78 0.4 8.98 2.245 ;
      RECT 9.26 0.4 9.46 1.405 ;
      RECT 9.26 2.16 9.46 2.88 ;
      RECT 9.74 2.16 9.94 2.88 ;
      RECT 10.22 0.4 10.42 1.825 ;
      RECT 10.22 2.795 10.42 4.64 ;
      RECT 10.7 0.4 10.9 3.085 ;
      RECT 10.7 3.635 10.9 4.64 ;
      RECT 11.66 0.4 11.86 3.42 ;
      RECT 12.14 2.16 12.34 2.88 ;
  END
END dsl_xor2_x1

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

MACRO vref_bias
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN vref_bias 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 2.4 5.26 ;
    END
  END VDD
  PIN VREF
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.42 2.4 2.62 ;
    END
  END VREF
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.095 2.415 0.865 2.625 ;
      RECT 0.135 0.4 0.375 0.775 ;
      RECT 0.135 4.265 0.375 4.64 ;
      RECT 1.055 1.155 1.825 1.365 ;
      RECT 1.08 0.4 1.32 0.775 ;
      RECT 1.08 4.265 1.32 4.82 ;
      RECT 2.025 0.22 2.265 0.775 ;
    LAYER Metal2 ;
      RECT 0.14 0.4 0.34 4.64 ;
      RECT 0.62 2.16 0.82 2.88 ;
      RECT 1.1 0.4 1.3 1.405 ;
  END
END vref_bias

MACRO vref_trim
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN vref_trim 0 0 ;
  SIZE 13.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN T0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117 ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 3 1.3 3.72 ;
    END
  END T0
  PIN T1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.234 ;
    PORT
      LAYER Metal2 ;
        RECT 2.06 3 2.26 3.72 ;
    END
  END T1
  PIN T2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.468 ;
    PORT
      LAYER Metal2 ;
        RECT 5.9 3.42 6.1 4.14 ;
    END
  END T2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 13.44 5.26 ;
    END
  END VDD
  PIN VREF
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.42 13.44 2.62 ;
    END
  END VREF
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.44 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.095 2.415 13.345 2.625 ;
      RECT 0.135 0.4 0.375 0.775 ;
      RECT 0.135 4.265 0.375 4.82 ;
      RECT 0.575 3.255 1.345 3.465 ;
      RECT 1.56 0.22 1.8 0.775 ;
      RECT 1.56 4.265 1.8 4.64 ;
      RECT 2.015 3.255 5.185 3.465 ;
      RECT 2.495 1.155 4.705 1.365 ;
      RECT 2.495 2.835 4.705 3.045 ;
      RECT 2.52 0.4 2.76 0.775 ;
      RECT 2.52 4.265 2.76 4.64 ;
      RECT 3.48 0.4 3.72 0.775 ;
      RECT 3.48 4.265 3.72 4.82 ;
      RECT 4.44 0.4 4.68 0.775 ;
      RECT 4.44 4.265 4.68 4.64 ;
      RECT 5.4 0.22 5.64 0.775 ;
      RECT 5.4 4.265 5.64 4.64 ;
      RECT 5.855 3.675 12.865 3.885 ;
      RECT 6.335 1.155 12.385 1.365 ;
      RECT 6.335 1.995 12.385 2.205 ;
      RECT 6.36 0.4 6.6 0.775 ;
      RECT 6.36 4.265 6.6 4.64 ;
      RECT 7.32 0.4 7.56 0.775 ;
      RECT 7.32 4.265 7.56 4.82 ;
      RECT 8.28 0.4 8.52 0.775 ;
      RECT 8.28 4.265 8.52 4.64 ;
      RECT 9.24 0.22 9.48 0.775 ;
      RECT 9.24 4.265 9.48 4.64 ;
      RECT 10.2 0.4 10.44 0.775 ;
      RECT 10.2 4.265 10.44 4.64 ;
      RECT 11.16 0.4 11.4 0.775 ;
      RECT 11.16 4.265 11.4 4.82 ;
      RECT 12.12 0.4 12.36 0.775 ;
      RECT 12.12 4.265 12.36 4.64 ;
      RECT 13.065 0.22 13.305 0.775 ;
      RECT 13.065 4.265 13.305 4.64 ;
    LAYER Metal2 ;
      RECT 0.14 0.4 0.34 2.665 ;
      RECT 1.58 2.375 1.78 4.64 ;
      RECT 2.54 0.4 2.74 1.405 ;
      RECT 2.54 2.795 2.74 4.64 ;
      RECT 3.5 0.4 3.7 2.665 ;
      RECT 4.46 0.4 4.66 1.405 ;
      RECT 4.46 2.795 4.66 4.64 ;
      RECT 5.42 2.375 5.62 4.64 ;
      RECT 6.38 0.4 6.58 1.405 ;
      RECT 6.38 1.955 6.58 4.64 ;
      RECT 7.34 0.4 7.54 2.665 ;
      RECT 8.3 0.4 8.5 1.405 ;
      RECT 8.3 1.955 8.5 4.64 ;
      RECT 9.26 2.16 9.46 4.64 ;
      RECT 10.22 0.4 10.42 1.405 ;
      RECT 10.22 1.955 10.42 4.64 ;
      RECT 11.18 0.4 11.38 2.665 ;
      RECT 12.14 0.4 12.34 1.405 ;
      RECT 12.14 1.955 12.34 4.64 ;
      RECT 13.1 2.375 13.3 4.64 ;
  END
END vref_trim

END LIBRARY
