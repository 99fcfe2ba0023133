# dcvs_maj3_x4 as views/lib/imslice.lef described it before engine v2 checked pin access (commit 65a1d4f):
# pins C and C_N boxed in along Metal2, one Via2 landing off the Vref track each, on the same track of
# neighbouring columns. In a block with a Vref stripe OpenROAD's detailed router stalled in pin access.
MACRO dcvs_maj3_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvs_maj3_x4 0 0 ;
  SIZE 16.32 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.52 ;
    PORT
      LAYER Metal2 ;
        RECT 6.375 4.055 6.585 4.765 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.52 ;
    PORT
      LAYER Metal2 ;
        RECT 6.855 3.215 7.065 3.925 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.04 ;
    PORT
      LAYER Metal2 ;
        RECT 10.215 2.795 10.425 3.505 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.04 ;
    PORT
      LAYER Metal2 ;
        RECT 10.695 3.215 10.905 3.925 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.52 ;
    PORT
      LAYER Metal2 ;
        RECT 6.375 1.955 6.585 2.665 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.52 ;
    PORT
      LAYER Metal2 ;
        RECT 6.855 1.955 7.065 2.665 ;
    END
  END C_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156 ;
    ANTENNADIFFAREA 2.116 ;
    PORT
      LAYER Metal2 ;
        RECT 4.935 3.215 5.145 3.925 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156 ;
    ANTENNADIFFAREA 2.116 ;
    PORT
      LAYER Metal2 ;
        RECT 5.415 3.635 5.625 4.345 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 16.32 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 16.32 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 0.15 0.71 0.15 0.735 0.135 0.735 0.135 0.945 0.15 0.945 0.15 1.99 0.36 1.99 0.36 0.945 0.865 0.945 0.865 0.735 0.36 0.735 0.36 0.71 ;
      POLYGON 0.355 3.9 0.355 4.095 0.135 4.095 0.135 4.82 0.345 4.82 0.345 4.33 0.565 4.33 0.565 3.9 ;
      POLYGON 0.575 2.415 0.575 2.625 0.615 2.625 0.615 3.045 3.975 3.045 3.975 3.465 4.455 3.465 4.455 3.885 11.425 3.885 11.425 3.675 4.665 3.675 4.665 3.255 4.185 3.255 4.185 2.835 0.825 2.835 0.825 2.625 0.865 2.625 0.865 2.415 ;
      POLYGON 0.575 3.255 0.575 3.465 1.575 3.465 1.575 3.675 1.535 3.675 1.535 3.885 1.575 3.885 1.575 4.095 1.535 4.095 1.535 4.305 1.825 4.305 1.825 4.095 1.785 4.095 1.785 3.885 1.825 3.885 1.825 3.675 1.785 3.675 1.785 3.255 ;
      POLYGON 1.095 0.71 1.095 1.995 1.055 1.995 1.055 2.205 1.345 2.205 1.345 1.995 1.305 1.995 1.305 0.71 ;
      POLYGON 1.095 3.9 1.095 4.095 1.055 4.095 1.055 4.305 1.095 4.305 1.095 4.33 1.305 4.33 1.305 4.305 1.345 4.305 1.345 4.095 1.305 4.095 1.305 3.9 ;
      RECT 1.535 2.415 2.785 2.625 ;
      POLYGON 2.055 0.71 2.055 1.575 2.015 1.575 2.015 1.785 2.055 1.785 2.055 1.99 2.265 1.99 2.265 1.785 2.305 1.785 2.305 1.575 2.265 1.575 2.265 0.71 ;
      POLYGON 2.015 3.255 2.015 3.465 2.535 3.465 2.535 3.675 2.495 3.675 2.495 3.885 2.785 3.885 2.785 3.675 2.745 3.675 2.745 3.465 3.495 3.465 3.495 3.675 3.455 3.675 3.455 3.885 3.745 3.885 3.745 3.675 3.705 3.675 3.705 3.465 3.745 3.465 3.745 3.255 ;
      RECT 2.055 3.9 2.265 4.82 ;
      POLYGON 3.015 3.9 3.015 4.095 2.495 4.095 2.495 4.305 3.015 4.305 3.015 4.33 3.225 4.33 3.225 4.305 3.745 4.305 3.745 4.095 3.225 4.095 3.225 3.9 ;
      POLYGON 3.015 0.71 3.015 2.415 2.975 2.415 2.975 2.625 3.265 2.625 3.265 2.415 3.225 2.415 3.225 0.71 ;
      POLYGON 3.975 0.71 3.975 0.735 3.455 0.735 3.455 0.945 3.975 0.945 3.975 1.99 4.185 1.99 4.185 1.785 4.705 1.785 4.705 1.575 4.185 1.575 4.185 0.71 ;
      POLYGON 3.455 1.575 3.455 1.785 3.495 1.785 3.495 2.625 5.185 2.625 5.185 2.415 3.705 2.415 3.705 1.785 3.745 1.785 3.745 1.575 ;
      RECT 3.975 3.9 4.185 4.82 ;
      POLYGON 6.815 2.415 6.815 2.625 6.855 2.625 6.855 2.835 4.415 2.835 4.415 3.045 7.585 3.045 7.585 2.835 7.065 2.835 7.065 2.625 7.105 2.625 7.105 2.415 ;
      RECT 4.415 4.095 9.985 4.305 ;
      RECT 4.895 3.255 7.585 3.465 ;
      RECT 4.935 0.22 5.145 1.99 ;
      POLYGON 5.895 0.71 5.895 0.735 5.375 0.735 5.375 0.945 5.895 0.945 5.895 1.99 6.105 1.99 6.105 0.71 ;
      RECT 5.375 2.415 6.625 2.625 ;
      RECT 6.855 0.22 7.065 1.99 ;
      POLYGON 7.815 0.71 7.815 1.155 7.295 1.155 7.295 1.365 7.815 1.365 7.815 3.465 13.785 3.465 13.785 1.575 13.77 1.575 13.77 0.71 13.56 0.71 13.56 1.99 13.575 1.99 13.575 3.255 8.025 3.255 8.025 0.71 ;
      POLYGON 8.775 0.71 8.775 1.575 8.295 1.575 8.295 1.995 8.255 1.995 8.255 2.205 8.545 2.205 8.545 1.995 8.505 1.995 8.505 1.785 8.775 1.785 8.775 1.99 8.985 1.99 8.985 1.365 9.505 1.365 9.505 1.155 8.985 1.155 8.985 0.71 ;
      POLYGON 8.255 2.415 8.255 2.625 8.295 2.625 8.295 3.045 12.825 3.045 12.825 2.625 13.095 2.625 13.095 2.835 13.055 2.835 13.055 3.045 13.345 3.045 13.345 2.835 13.305 2.835 13.305 2.625 13.345 2.625 13.345 2.415 12.615 2.415 12.615 2.835 8.505 2.835 8.505 2.625 8.545 2.625 8.545 2.415 ;
      RECT 9.215 2.415 10.465 2.625 ;
      POLYGON 9.735 0.71 9.735 1.99 9.945 1.99 9.945 1.785 10.215 1.785 10.215 1.995 10.175 1.995 10.175 2.205 10.465 2.205 10.465 1.995 10.425 1.995 10.425 1.575 9.945 1.575 9.945 0.71 ;
      POLYGON 10.695 0.71 10.695 1.155 10.175 1.155 10.175 1.365 10.695 1.365 10.695 1.99 10.905 1.99 10.905 1.785 11.425 1.785 11.425 1.575 10.905 1.575 10.905 0.71 ;
      POLYGON 11.655 0.71 11.655 0.735 11.135 0.735 11.135 0.945 11.655 0.945 11.655 1.99 11.865 1.99 11.865 0.945 12.385 0.945 12.385 0.735 11.865 0.735 11.865 0.71 ;
      RECT 11.135 2.415 12.385 2.625 ;
      POLYGON 12.615 0.71 12.615 1.575 12.095 1.575 12.095 1.785 12.615 1.785 12.615 1.99 12.825 1.99 12.825 0.71 ;
      POLYGON 14.07 0.71 14.07 1.575 14.015 1.575 14.015 1.785 14.07 1.785 14.07 1.99 14.28 1.99 14.28 1.785 14.305 1.785 14.305 1.575 14.28 1.575 14.28 0.71 ;
      POLYGON 14.495 2.415 14.495 2.625 14.535 2.625 14.535 2.835 14.015 2.835 14.015 3.045 14.745 3.045 14.745 2.625 15.745 2.625 15.745 2.415 ;
      POLYGON 15.015 0.71 15.015 0.735 14.495 0.735 14.495 0.945 15.015 0.945 15.015 1.99 15.225 1.99 15.225 0.71 ;
      POLYGON 15.96 0.71 15.96 1.575 15.455 1.575 15.455 1.785 15.96 1.785 15.96 1.99 16.17 1.99 16.17 1.785 16.185 1.785 16.185 1.575 16.17 1.575 16.17 0.71 ;
    LAYER Metal2 ;
      POLYGON 0.615 0.695 0.615 0.985 0.825 0.985 0.825 0.945 1.095 0.945 1.095 0.985 1.305 0.985 1.305 0.945 1.575 0.945 1.575 0.985 1.785 0.985 1.785 0.945 2.055 0.945 2.055 0.985 2.265 0.985 2.265 0.945 2.535 0.945 2.535 0.985 2.745 0.985 2.745 0.945 3.015 0.945 3.015 0.985 3.225 0.985 3.225 0.945 3.495 0.945 3.495 0.985 3.705 0.985 3.705 0.695 3.495 0.695 3.495 0.735 3.225 0.735 3.225 0.695 3.015 0.695 3.015 0.735 2.745 0.735 2.745 0.695 2.535 0.695 2.535 0.735 2.265 0.735 2.265 0.695 2.055 0.695 2.055 0.735 1.785 0.735 1.785 0.695 1.575 0.695 1.575 0.735 1.305 0.735 1.305 0.695 1.095 0.695 1.095 0.735 0.825 0.735 0.825 0.695 ;
      POLYGON 1.095 1.955 1.095 4.345 1.305 4.345 1.305 3.465 1.575 3.465 1.575 3.505 1.785 3.505 1.785 3.465 2.055 3.465 2.055 3.505 2.265 3.505 2.265 3.215 2.055 3.215 2.055 3.255 1.785 3.255 1.785 3.215 1.575 3.215 1.575 3.255 1.305 3.255 1.305 1.955 ;
      POLYGON 1.575 4.055 1.575 4.345 1.785 4.345 1.785 4.305 2.055 4.305 2.055 4.345 2.265 4.345 2.265 4.305 2.535 4.305 2.535 4.345 2.745 4.345 2.745 4.055 2.535 4.055 2.535 4.095 2.265 4.095 2.265 4.055 2.055 4.055 2.055 4.095 1.785 4.095 1.785 4.055 ;
      POLYGON 2.055 1.535 2.055 1.825 2.265 1.825 2.265 1.785 2.535 1.785 2.535 1.825 2.745 1.825 2.745 1.785 3.015 1.785 3.015 1.825 3.225 1.825 3.225 1.785 3.495 1.785 3.495 1.825 3.705 1.825 3.705 1.535 3.495 1.535 3.495 1.575 3.225 1.575 3.225 1.535 3.015 1.535 3.015 1.575 2.745 1.575 2.745 1.535 2.535 1.535 2.535 1.575 2.265 1.575 2.265 1.535 ;
      POLYGON 2.535 2.375 2.535 2.665 2.745 2.665 2.745 2.625 3.015 2.625 3.015 2.665 3.225 2.665 3.225 2.625 3.495 2.625 3.495 2.665 3.705 2.665 3.705 2.625 3.975 2.625 3.975 2.665 4.185 2.665 4.185 2.625 4.455 2.625 4.455 2.665 4.665 2.665 4.665 2.625 4.935 2.625 4.935 2.665 5.145 2.665 5.145 2.625 5.415 2.625 5.415 2.665 5.625 2.665 5.625 2.625 5.895 2.625 5.895 3.505 6.105 3.505 6.105 3.465 6.375 3.465 6.375 3.505 6.585 3.505 6.585 3.465 6.855 3.465 6.855 3.255 6.585 3.255 6.585 3.215 6.375 3.215 6.375 3.255 6.105 3.255 6.105 2.375 5.895 2.375 5.895 2.415 5.625 2.415 5.625 2.375 5.415 2.375 5.415 2.415 5.145 2.415 5.145 2.375 4.935 2.375 4.935 2.415 4.665 2.415 4.665 2.375 4.455 2.375 4.455 2.415 4.185 2.415 4.185 2.375 3.975 2.375 3.975 2.415 3.705 2.415 3.705 2.375 3.495 2.375 3.495 2.415 3.225 2.415 3.225 2.375 3.015 2.375 3.015 2.415 2.745 2.415 2.745 2.375 ;
      POLYGON 3.495 3.215 3.495 3.505 3.705 3.505 3.705 3.465 3.975 3.465 3.975 3.505 4.185 3.505 4.185 3.465 4.455 3.465 4.455 3.505 4.665 3.505 4.665 3.465 4.935 3.465 4.935 3.255 4.665 3.255 4.665 3.215 4.455 3.215 4.455 3.255 4.185 3.255 4.185 3.215 3.975 3.215 3.975 3.255 3.705 3.255 3.705 3.215 ;
      POLYGON 3.495 4.055 3.495 4.345 3.705 4.345 3.705 4.305 3.975 4.305 3.975 4.345 4.185 4.345 4.185 4.305 4.455 4.305 4.455 4.345 4.665 4.345 4.665 4.055 4.455 4.055 4.455 4.095 4.185 4.095 4.185 4.055 3.975 4.055 3.975 4.095 3.705 4.095 3.705 4.055 ;
      POLYGON 5.895 1.115 5.895 1.575 5.625 1.575 5.625 1.535 5.415 1.535 5.415 1.575 5.145 1.575 5.145 1.535 4.935 1.535 4.935 1.575 4.665 1.575 4.665 1.535 4.455 1.535 4.455 1.825 4.665 1.825 4.665 1.785 4.935 1.785 4.935 1.825 5.145 1.825 5.145 1.785 5.415 1.785 5.415 1.825 5.625 1.825 5.625 1.785 5.895 1.785 5.895 1.825 6.105 1.825 6.105 1.365 6.375 1.365 6.375 1.405 6.585 1.405 6.585 1.365 6.855 1.365 6.855 1.405 7.065 1.405 7.065 1.365 7.335 1.365 7.335 1.405 7.545 1.405 7.545 1.115 7.335 1.115 7.335 1.155 7.065 1.155 7.065 1.115 6.855 1.115 6.855 1.155 6.585 1.155 6.585 1.115 6.375 1.115 6.375 1.155 6.105 1.155 6.105 1.115 ;
      POLYGON 5.415 0.275 5.415 0.985 5.625 0.985 5.625 0.525 5.895 0.525 5.895 0.565 6.105 0.565 6.105 0.525 6.375 0.525 6.375 0.565 6.585 0.565 6.585 0.525 6.855 0.525 6.855 0.565 7.065 0.565 7.065 0.525 7.335 0.525 7.335 0.565 7.545 0.565 7.545 0.525 7.815 0.525 7.815 0.565 8.025 0.565 8.025 0.525 8.295 0.525 8.295 0.565 8.505 0.565 8.505 0.525 8.775 0.525 8.775 0.565 8.985 0.565 8.985 0.525 9.255 0.525 9.255 0.565 9.465 0.565 9.465 0.525 9.735 0.525 9.735 0.565 9.945 0.565 9.945 0.525 10.215 0.525 10.215 0.565 10.425 0.565 10.425 0.525 10.695 0.525 10.695 0.565 10.905 0.565 10.905 0.525 11.175 0.525 11.175 0.985 11.385 0.985 11.385 0.275 11.175 0.275 11.175 0.315 10.905 0.315 10.905 0.275 10.695 0.275 10.695 0.315 10.425 0.315 10.425 0.275 10.215 0.275 10.215 0.315 9.945 0.315 9.945 0.275 9.735 0.275 9.735 0.315 9.465 0.315 9.465 0.275 9.255 0.275 9.255 0.315 8.985 0.315 8.985 0.275 8.775 0.275 8.775 0.315 8.505 0.315 8.505 0.275 8.295 0.275 8.295 0.315 8.025 0.315 8.025 0.275 7.815 0.275 7.815 0.315 7.545 0.315 7.545 0.275 7.335 0.275 7.335 0.315 7.065 0.315 7.065 0.275 6.855 0.275 6.855 0.315 6.585 0.315 6.585 0.275 6.375 0.275 6.375 0.315 6.105 0.315 6.105 0.275 5.895 0.275 5.895 0.315 5.625 0.315 5.625 0.275 ;
      POLYGON 9.255 2.375 9.255 4.515 8.985 4.515 8.985 4.475 8.775 4.475 8.775 4.515 8.505 4.515 8.505 4.475 8.295 4.475 8.295 4.515 8.025 4.515 8.025 4.475 7.815 4.475 7.815 4.515 7.545 4.515 7.545 4.475 7.335 4.475 7.335 4.515 7.065 4.515 7.065 4.475 6.855 4.475 6.855 4.515 6.585 4.515 6.585 4.725 6.855 4.725 6.855 4.765 7.065 4.765 7.065 4.725 7.335 4.725 7.335 4.765 7.545 4.765 7.545 4.725 7.815 4.725 7.815 4.765 8.025 4.765 8.025 4.725 8.295 4.725 8.295 4.765 8.505 4.765 8.505 4.725 8.775 4.725 8.775 4.765 8.985 4.765 8.985 4.725 9.255 4.725 9.255 4.765 9.465 4.765 9.465 2.375 ;
      POLYGON 7.335 1.955 7.335 3.505 7.545 3.505 7.545 2.205 7.815 2.205 7.815 2.245 8.025 2.245 8.025 2.205 8.295 2.205 8.295 2.245 8.505 2.245 8.505 1.955 8.295 1.955 8.295 1.995 8.025 1.995 8.025 1.955 7.815 1.955 7.815 1.995 7.545 1.995 7.545 1.955 ;
      POLYGON 9.255 1.115 9.255 1.405 9.465 1.405 9.465 1.365 9.735 1.365 9.735 1.405 9.945 1.405 9.945 1.365 10.215 1.365 10.215 1.405 10.425 1.405 10.425 1.115 10.215 1.115 10.215 1.155 9.945 1.155 9.945 1.115 9.735 1.115 9.735 1.155 9.465 1.155 9.465 1.115 ;
      POLYGON 13.575 1.535 13.575 1.995 13.305 1.995 13.305 1.955 13.095 1.955 13.095 1.995 12.825 1.995 12.825 1.955 12.615 1.955 12.615 2.415 12.345 2.415 12.345 2.375 12.135 2.375 12.135 2.415 11.865 2.415 11.865 2.375 11.655 2.375 11.655 2.415 11.385 2.415 11.385 2.375 11.175 2.375 11.175 2.415 10.905 2.415 10.905 1.955 10.695 1.955 10.695 1.995 10.425 1.995 10.425 1.955 10.215 1.955 10.215 1.995 9.945 1.995 9.945 1.955 9.735 1.955 9.735 4.345 9.945 4.345 9.945 2.205 10.215 2.205 10.215 2.245 10.425 2.245 10.425 2.205 10.695 2.205 10.695 2.665 10.905 2.665 10.905 2.625 11.175 2.625 11.175 2.665 11.385 2.665 11.385 2.625 11.655 2.625 11.655 2.665 11.865 2.665 11.865 2.625 12.135 2.625 12.135 2.665 12.345 2.665 12.345 2.625 12.615 2.625 12.615 2.665 12.825 2.665 12.825 2.205 13.095 2.205 13.095 2.245 13.305 2.245 13.305 2.205 13.575 2.205 13.575 2.245 13.785 2.245 13.785 1.785 14.055 1.785 14.055 1.825 14.265 1.825 14.265 1.785 14.535 1.785 14.535 1.825 14.745 1.825 14.745 1.785 15.015 1.785 15.015 1.825 15.225 1.825 15.225 1.785 15.495 1.785 15.495 1.825 15.705 1.825 15.705 1.535 15.495 1.535 15.495 1.575 15.225 1.575 15.225 1.535 15.015 1.535 15.015 1.575 14.745 1.575 14.745 1.535 14.535 1.535 14.535 1.575 14.265 1.575 14.265 1.535 14.055 1.535 14.055 1.575 13.785 1.575 13.785 1.535 ;
      POLYGON 11.175 1.535 11.175 1.825 11.385 1.825 11.385 1.785 11.655 1.785 11.655 1.825 11.865 1.825 11.865 1.785 12.135 1.785 12.135 1.825 12.345 1.825 12.345 1.535 12.135 1.535 12.135 1.575 11.865 1.575 11.865 1.535 11.655 1.535 11.655 1.575 11.385 1.575 11.385 1.535 ;
      POLYGON 12.135 0.695 12.135 0.985 12.345 0.985 12.345 0.945 12.615 0.945 12.615 0.985 12.825 0.985 12.825 0.945 13.095 0.945 13.095 0.985 13.305 0.985 13.305 0.945 13.575 0.945 13.575 0.985 13.785 0.985 13.785 0.945 14.055 0.945 14.055 0.985 14.265 0.985 14.265 0.945 14.535 0.945 14.535 0.985 14.745 0.985 14.745 0.695 14.535 0.695 14.535 0.735 14.265 0.735 14.265 0.695 14.055 0.695 14.055 0.735 13.785 0.735 13.785 0.695 13.575 0.695 13.575 0.735 13.305 0.735 13.305 0.695 13.095 0.695 13.095 0.735 12.825 0.735 12.825 0.695 12.615 0.695 12.615 0.735 12.345 0.735 12.345 0.695 ;
      POLYGON 13.095 2.795 13.095 3.085 13.305 3.085 13.305 3.045 13.575 3.045 13.575 3.085 13.785 3.085 13.785 3.045 14.055 3.045 14.055 3.085 14.265 3.085 14.265 2.795 14.055 2.795 14.055 2.835 13.785 2.835 13.785 2.795 13.575 2.795 13.575 2.835 13.305 2.835 13.305 2.795 ;
  END
END dcvs_maj3_x4
