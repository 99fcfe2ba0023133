# sdff as views/lib/imslice_ff.lef described it before its re-sizing for the scan register (commit 1ea93dc):
# SI / SI_N hold one landing each off the Vref track, y = 2.94 on neighbouring columns, boxed in above
# and below; in a block with a Vref stripe OpenROAD left SI by a Metal2 jog to the next column west.
MACRO sdff
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sdff 0 0 ;
  SIZE 19.2 BY 5.04 ;
  SYMMETRY X Y ;
  SITE imslice_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0962 ;
    PORT
      LAYER Metal2 ;
        RECT 5.895 1.535 6.105 2.245 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0962 ;
    PORT
      LAYER Metal2 ;
        RECT 6.375 1.535 6.585 2.245 ;
    END
  END D_N
  PIN SI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0962 ;
    PORT
      LAYER Metal2 ;
        RECT 3.975 2.375 4.185 3.085 ;
    END
  END SI
  PIN SI_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0962 ;
    PORT
      LAYER Metal2 ;
        RECT 4.455 2.375 4.665 3.085 ;
    END
  END SI_N
  PIN SE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0962 ;
    PORT
      LAYER Metal2 ;
        RECT 3.495 1.535 3.705 2.245 ;
    END
  END SE
  PIN SE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0962 ;
    PORT
      LAYER Metal2 ;
        RECT 3.975 1.115 4.185 1.825 ;
    END
  END SE_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.286 ;
    PORT
      LAYER Metal2 ;
        RECT 2.535 2.795 2.745 3.505 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    ANTENNADIFFAREA 0.5382 ;
    PORT
      LAYER Metal2 ;
        RECT 15.975 1.535 16.185 2.245 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078 ;
    ANTENNADIFFAREA 0.5382 ;
    PORT
      LAYER Metal2 ;
        RECT 16.455 0.275 16.665 0.985 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 19.2 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 19.2 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 0.135 0.22 0.135 0.945 0.15 0.945 0.15 1.31 0.36 1.31 0.36 0.71 0.345 0.71 0.345 0.22 ;
      POLYGON 0.355 3.9 0.355 4.095 0.135 4.095 0.135 4.82 0.345 4.82 0.345 4.33 0.565 4.33 0.565 3.9 ;
      POLYGON 0.575 1.575 0.575 1.785 0.615 1.785 0.615 3.255 0.575 3.255 0.575 3.465 2.055 3.465 2.055 3.675 2.015 3.675 2.015 3.885 2.305 3.885 2.305 3.675 2.265 3.675 2.265 3.465 3.495 3.465 3.495 3.675 3.455 3.675 3.455 3.885 3.745 3.885 3.745 3.675 3.705 3.675 3.705 3.255 0.825 3.255 0.825 1.785 0.865 1.785 0.865 1.575 ;
      POLYGON 1.08 0.71 1.08 1.155 1.055 1.155 1.055 1.365 1.345 1.365 1.345 1.155 1.29 1.155 1.29 0.71 ;
      POLYGON 1.59 0.71 1.59 0.735 1.575 0.735 1.575 1.575 1.095 1.575 1.095 1.995 1.055 1.995 1.055 2.205 1.345 2.205 1.345 1.995 1.305 1.995 1.305 1.785 2.535 1.785 2.535 2.205 4.665 2.205 4.665 1.785 4.705 1.785 4.705 1.575 4.415 1.575 4.415 1.785 4.455 1.785 4.455 1.995 2.745 1.995 2.745 1.575 1.785 1.575 1.785 1.14 1.8 1.14 1.8 0.71 ;
      POLYGON 1.08 3.9 1.08 4.095 1.055 4.095 1.055 4.305 1.08 4.305 1.08 4.33 1.29 4.33 1.29 4.305 1.345 4.305 1.345 4.095 1.29 4.095 1.29 3.9 ;
      POLYGON 1.59 3.9 1.59 4.095 1.575 4.095 1.575 4.82 1.785 4.82 1.785 4.33 1.8 4.33 1.8 3.9 ;
      POLYGON 2.015 1.995 2.015 2.205 2.055 2.205 2.055 2.625 4.705 2.625 4.705 2.415 2.265 2.415 2.265 2.205 2.305 2.205 2.305 1.995 ;
      POLYGON 2.535 0.71 2.535 0.735 2.495 0.735 2.495 0.945 2.535 0.945 2.535 1.14 2.745 1.14 2.745 0.945 2.785 0.945 2.785 0.735 2.745 0.735 2.745 0.71 ;
      POLYGON 2.52 3.9 2.52 4.095 2.495 4.095 2.495 4.305 2.52 4.305 2.52 4.33 2.73 4.33 2.73 4.305 2.785 4.305 2.785 4.095 2.73 4.095 2.73 3.9 ;
      POLYGON 3.495 0.71 3.495 1.155 2.975 1.155 2.975 1.365 3.705 1.365 3.705 0.71 ;
      RECT 2.975 1.575 3.745 1.785 ;
      POLYGON 3.03 3.9 3.03 4.095 3.015 4.095 3.015 4.82 3.225 4.82 3.225 4.33 3.24 4.33 3.24 3.9 ;
      POLYGON 3.935 1.155 3.935 1.365 3.975 1.365 3.975 1.575 3.935 1.575 3.935 1.785 4.225 1.785 4.225 1.575 4.185 1.575 4.185 1.365 4.225 1.365 4.225 1.155 ;
      RECT 3.935 2.835 6.145 3.045 ;
      POLYGON 10.215 2.835 10.215 3.255 3.975 3.255 3.975 3.9 3.96 3.9 3.96 4.33 4.17 4.33 4.17 4.305 4.185 4.305 4.185 3.465 6.375 3.465 6.375 3.675 6.335 3.675 6.335 3.885 6.625 3.885 6.625 3.675 6.585 3.675 6.585 3.465 9.255 3.465 9.255 3.675 9.215 3.675 9.215 3.885 9.505 3.885 9.505 3.675 9.465 3.675 9.465 3.465 10.215 3.465 10.215 3.675 10.175 3.675 10.175 3.885 10.465 3.885 10.465 3.675 10.425 3.675 10.425 3.045 13.825 3.045 13.825 2.835 ;
      POLYGON 4.455 0.71 4.455 1.14 4.665 1.14 4.665 0.945 4.935 0.945 4.935 1.785 7.065 1.785 7.065 1.14 7.08 1.14 7.08 0.71 6.87 0.71 6.87 0.735 6.855 0.735 6.855 1.575 5.145 1.575 5.145 0.735 4.665 0.735 4.665 0.71 ;
      POLYGON 4.47 3.9 4.47 4.095 4.455 4.095 4.455 4.82 4.665 4.82 4.665 4.33 4.68 4.33 4.68 3.9 ;
      POLYGON 7.815 0.71 7.815 1.995 6.375 1.995 6.375 2.415 4.895 2.415 4.895 2.625 6.585 2.625 6.585 2.205 8.025 2.205 8.025 0.945 8.545 0.945 8.545 0.735 8.025 0.735 8.025 0.71 ;
      RECT 4.895 1.995 6.145 2.205 ;
      POLYGON 4.895 3.675 4.895 3.885 4.935 3.885 4.935 4.305 5.145 4.305 5.145 3.885 5.185 3.885 5.185 3.675 ;
      POLYGON 5.415 0.71 5.415 1.155 5.375 1.155 5.375 1.365 5.665 1.365 5.665 1.155 5.625 1.155 5.625 0.71 ;
      POLYGON 5.375 3.675 5.375 3.885 5.4 3.885 5.4 4.33 5.61 4.33 5.61 4.305 5.625 4.305 5.625 3.885 5.665 3.885 5.665 3.675 ;
      POLYGON 5.91 3.9 5.91 4.095 5.895 4.095 5.895 4.82 6.105 4.82 6.105 4.33 6.12 4.33 6.12 3.9 ;
      POLYGON 6.36 0.71 6.36 0.735 6.335 0.735 6.335 0.945 6.36 0.945 6.36 1.14 6.57 1.14 6.57 0.945 6.625 0.945 6.625 0.735 6.57 0.735 6.57 0.71 ;
      POLYGON 6.84 3.9 6.84 4.095 6.815 4.095 6.815 4.305 6.84 4.305 6.84 4.33 7.05 4.33 7.05 4.305 7.105 4.305 7.105 4.095 7.05 4.095 7.05 3.9 ;
      POLYGON 7.295 1.155 7.295 1.365 7.335 1.365 7.335 1.575 7.295 1.575 7.295 1.785 7.585 1.785 7.585 1.575 7.545 1.575 7.545 1.365 7.585 1.365 7.585 1.155 ;
      POLYGON 7.35 3.9 7.35 4.095 7.335 4.095 7.335 4.82 7.545 4.82 7.545 4.33 7.56 4.33 7.56 3.9 ;
      POLYGON 8.76 0.71 8.76 1.14 8.775 1.14 8.775 2.835 7.775 2.835 7.775 3.045 8.985 3.045 8.985 1.785 12.865 1.785 12.865 1.575 8.985 1.575 8.985 0.735 8.97 0.735 8.97 0.71 ;
      POLYGON 7.775 3.675 7.775 3.885 7.815 3.885 7.815 4.095 7.775 4.095 7.775 4.305 8.065 4.305 8.065 4.095 8.025 4.095 8.025 3.885 8.065 3.885 8.065 3.675 ;
      POLYGON 8.255 1.575 8.255 1.785 8.295 1.785 8.295 2.415 8.255 2.415 8.255 2.625 8.545 2.625 8.545 2.415 8.505 2.415 8.505 1.785 8.545 1.785 8.545 1.575 ;
      POLYGON 8.28 3.9 8.28 4.095 8.255 4.095 8.255 4.305 8.28 4.305 8.28 4.33 8.49 4.33 8.49 4.305 8.545 4.305 8.545 4.095 8.49 4.095 8.49 3.9 ;
      POLYGON 8.79 3.9 8.79 4.095 8.775 4.095 8.775 4.82 8.985 4.82 8.985 4.33 9 4.33 9 4.305 9.505 4.305 9.505 4.095 9 4.095 9 3.9 ;
      POLYGON 9.27 0.71 9.27 0.735 9.215 0.735 9.215 0.945 9.27 0.945 9.27 1.14 9.48 1.14 9.48 0.945 9.505 0.945 9.505 0.735 9.48 0.735 9.48 0.71 ;
      POLYGON 9.255 1.995 9.255 2.415 9.215 2.415 9.215 2.625 9.505 2.625 9.505 2.415 9.465 2.415 9.465 2.205 9.985 2.205 9.985 1.995 ;
      POLYGON 10.2 0.71 10.2 0.735 9.695 0.735 9.695 0.945 10.2 0.945 10.2 1.14 10.41 1.14 10.41 0.945 10.71 0.945 10.71 1.14 10.92 1.14 10.92 0.71 10.71 0.71 10.71 0.735 10.41 0.735 10.41 0.71 ;
      POLYGON 9.735 3.9 9.735 4.33 9.945 4.33 9.945 4.305 10.465 4.305 10.465 4.095 9.945 4.095 9.945 3.9 ;
      POLYGON 18.84 0.71 18.84 1.14 18.855 1.14 18.855 1.995 14.055 1.995 14.055 2.415 10.175 2.415 10.175 2.625 14.265 2.625 14.265 2.205 19.065 2.205 19.065 0.735 19.05 0.735 19.05 0.71 ;
      POLYGON 10.68 3.9 10.68 4.33 10.695 4.33 10.695 4.82 10.905 4.82 10.905 4.305 11.19 4.305 11.19 4.33 11.4 4.33 11.4 3.9 11.19 3.9 11.19 4.095 10.89 4.095 10.89 3.9 ;
      POLYGON 11.64 0.71 11.64 0.735 11.135 0.735 11.135 0.945 11.64 0.945 11.64 1.14 11.85 1.14 11.85 0.945 11.865 0.945 11.865 0.735 11.85 0.735 11.85 0.71 ;
      POLYGON 11.615 3.255 11.615 3.465 11.655 3.465 11.655 3.675 11.615 3.675 11.615 3.885 11.905 3.885 11.905 3.675 11.865 3.675 11.865 3.465 14.535 3.465 14.535 3.675 14.495 3.675 14.495 3.885 14.785 3.885 14.785 3.675 14.745 3.675 14.745 3.465 15.495 3.465 15.495 3.675 15.455 3.675 15.455 3.885 15.745 3.885 15.745 3.675 15.705 3.675 15.705 3.255 ;
      POLYGON 12.15 0.71 12.15 0.735 12.095 0.735 12.095 0.945 12.15 0.945 12.15 1.14 12.36 1.14 12.36 0.945 12.385 0.945 12.385 0.735 12.36 0.735 12.36 0.71 ;
      POLYGON 12.095 3.675 12.095 3.885 12.12 3.885 12.12 4.33 12.33 4.33 12.33 4.305 12.345 4.305 12.345 3.885 12.385 3.885 12.385 3.675 ;
      POLYGON 12.63 3.9 12.63 4.095 12.615 4.095 12.615 4.82 12.825 4.82 12.825 4.33 12.84 4.33 12.84 3.9 ;
      RECT 13.055 1.575 15.265 1.785 ;
      RECT 13.095 0.22 13.305 1.14 ;
      POLYGON 13.535 3.675 13.535 3.885 13.56 3.885 13.56 4.33 13.77 4.33 13.77 4.305 13.785 4.305 13.785 3.885 13.825 3.885 13.825 3.675 ;
      POLYGON 14.04 0.71 14.04 0.735 14.015 0.735 14.015 0.945 14.04 0.945 14.04 1.14 14.25 1.14 14.25 0.945 14.305 0.945 14.305 0.735 14.25 0.735 14.25 0.71 ;
      POLYGON 14.07 3.9 14.07 4.095 14.055 4.095 14.055 4.82 14.265 4.82 14.265 4.33 14.28 4.33 14.28 3.9 ;
      POLYGON 14.55 0.71 14.55 0.735 14.535 0.735 14.535 0.945 14.55 0.945 14.55 1.14 14.76 1.14 14.76 0.945 15.265 0.945 15.265 0.735 14.76 0.735 14.76 0.71 ;
      POLYGON 15.015 3.9 15.015 4.33 15.225 4.33 15.225 4.305 15.745 4.305 15.745 4.095 15.225 4.095 15.225 3.9 ;
      RECT 15.455 1.575 16.225 1.785 ;
      RECT 15.495 0.22 15.705 1.14 ;
      POLYGON 15.935 3.255 15.935 3.465 16.935 3.465 16.935 3.675 16.895 3.675 16.895 3.885 17.185 3.885 17.185 3.675 17.145 3.675 17.145 3.465 18.625 3.465 18.625 3.255 ;
      POLYGON 15.96 3.9 15.96 4.33 15.975 4.33 15.975 4.82 16.185 4.82 16.185 4.095 16.17 4.095 16.17 3.9 ;
      POLYGON 16.44 0.71 16.44 0.735 16.415 0.735 16.415 0.945 16.44 0.945 16.44 1.14 16.65 1.14 16.65 0.945 16.95 0.945 16.95 1.14 17.16 1.14 17.16 0.945 17.665 0.945 17.665 0.735 17.16 0.735 17.16 0.71 16.95 0.71 16.95 0.735 16.65 0.735 16.65 0.71 ;
      POLYGON 16.47 3.9 16.47 4.095 16.415 4.095 16.415 4.305 16.47 4.305 16.47 4.33 16.68 4.33 16.68 4.305 16.705 4.305 16.705 4.095 16.68 4.095 16.68 3.9 ;
      RECT 17.415 3.9 17.625 4.82 ;
      POLYGON 17.855 3.675 17.855 3.885 17.895 3.885 17.895 4.095 17.855 4.095 17.855 4.305 18.145 4.305 18.145 4.095 18.105 4.095 18.105 3.885 18.145 3.885 18.145 3.675 ;
      RECT 17.895 0.22 18.105 1.14 ;
      POLYGON 18.335 0.735 18.335 0.945 18.375 0.945 18.375 1.155 18.335 1.155 18.335 1.365 18.625 1.365 18.625 1.155 18.585 1.155 18.585 0.945 18.625 0.945 18.625 0.735 ;
      POLYGON 18.375 3.9 18.375 4.095 18.335 4.095 18.335 4.305 18.375 4.305 18.375 4.33 18.585 4.33 18.585 4.305 18.625 4.305 18.625 4.095 18.585 4.095 18.585 3.9 ;
    LAYER Metal2 ;
      POLYGON 1.095 1.115 1.095 1.405 1.305 1.405 1.305 1.365 1.575 1.365 1.575 1.825 1.785 1.825 1.785 1.785 2.055 1.785 2.055 1.825 2.265 1.825 2.265 1.785 2.535 1.785 2.535 1.825 2.745 1.825 2.745 1.785 3.015 1.785 3.015 1.825 3.225 1.825 3.225 1.115 3.015 1.115 3.015 1.575 2.745 1.575 2.745 1.535 2.535 1.535 2.535 1.575 2.265 1.575 2.265 1.535 2.055 1.535 2.055 1.575 1.785 1.575 1.785 1.115 1.575 1.115 1.575 1.155 1.305 1.155 1.305 1.115 ;
      RECT 1.095 1.955 1.305 4.345 ;
      POLYGON 2.535 0.275 2.535 0.985 2.745 0.985 2.745 0.525 3.015 0.525 3.015 0.565 3.225 0.565 3.225 0.525 3.495 0.525 3.495 0.565 3.705 0.565 3.705 0.525 3.975 0.525 3.975 0.565 4.185 0.565 4.185 0.525 4.455 0.525 4.455 0.565 4.665 0.565 4.665 0.525 4.935 0.525 4.935 0.565 5.145 0.565 5.145 0.525 5.415 0.525 5.415 0.565 5.625 0.565 5.625 0.525 5.895 0.525 5.895 0.565 6.105 0.565 6.105 0.525 6.375 0.525 6.375 0.985 6.585 0.985 6.585 0.275 6.375 0.275 6.375 0.315 6.105 0.315 6.105 0.275 5.895 0.275 5.895 0.315 5.625 0.315 5.625 0.275 5.415 0.275 5.415 0.315 5.145 0.315 5.145 0.275 4.935 0.275 4.935 0.315 4.665 0.315 4.665 0.275 4.455 0.275 4.455 0.315 4.185 0.315 4.185 0.275 3.975 0.275 3.975 0.315 3.705 0.315 3.705 0.275 3.495 0.275 3.495 0.315 3.225 0.315 3.225 0.275 3.015 0.275 3.015 0.315 2.745 0.315 2.745 0.275 ;
      POLYGON 2.535 4.055 2.535 4.345 2.745 4.345 2.745 4.305 3.015 4.305 3.015 4.765 3.225 4.765 3.225 4.725 3.495 4.725 3.495 4.765 3.705 4.765 3.705 4.725 3.975 4.725 3.975 4.765 4.185 4.765 4.185 4.725 4.455 4.725 4.455 4.765 4.665 4.765 4.665 4.725 4.935 4.725 4.935 4.765 5.145 4.765 5.145 4.725 5.415 4.725 5.415 4.765 5.625 4.765 5.625 4.725 5.895 4.725 5.895 4.765 6.105 4.765 6.105 4.725 6.375 4.725 6.375 4.765 6.585 4.765 6.585 4.725 6.855 4.725 6.855 4.765 7.065 4.765 7.065 4.305 7.335 4.305 7.335 4.345 7.545 4.345 7.545 4.305 7.815 4.305 7.815 4.345 8.025 4.345 8.025 4.055 7.815 4.055 7.815 4.095 7.545 4.095 7.545 4.055 7.335 4.055 7.335 4.095 7.065 4.095 7.065 4.055 6.855 4.055 6.855 4.515 6.585 4.515 6.585 4.475 6.375 4.475 6.375 4.515 6.105 4.515 6.105 4.475 5.895 4.475 5.895 4.515 5.625 4.515 5.625 4.475 5.415 4.475 5.415 4.515 5.145 4.515 5.145 4.475 4.935 4.475 4.935 4.515 4.665 4.515 4.665 4.475 4.455 4.475 4.455 4.515 4.185 4.515 4.185 4.475 3.975 4.475 3.975 4.515 3.705 4.515 3.705 4.475 3.495 4.475 3.495 4.515 3.225 4.515 3.225 4.055 3.015 4.055 3.015 4.095 2.745 4.095 2.745 4.055 ;
      POLYGON 3.495 3.635 3.495 3.925 3.705 3.925 3.705 3.885 3.975 3.885 3.975 3.925 4.185 3.925 4.185 3.885 4.455 3.885 4.455 3.925 4.665 3.925 4.665 3.885 4.935 3.885 4.935 3.925 5.145 3.925 5.145 3.635 4.935 3.635 4.935 3.675 4.665 3.675 4.665 3.635 4.455 3.635 4.455 3.675 4.185 3.675 4.185 3.635 3.975 3.635 3.975 3.675 3.705 3.675 3.705 3.635 ;
      POLYGON 4.455 1.535 4.455 1.825 4.665 1.825 4.665 1.785 4.935 1.785 4.935 2.665 5.145 2.665 5.145 1.535 4.935 1.535 4.935 1.575 4.665 1.575 4.665 1.535 ;
      POLYGON 9.735 0.695 9.735 1.575 9.465 1.575 9.465 1.535 9.255 1.535 9.255 1.575 8.985 1.575 8.985 1.535 8.775 1.535 8.775 1.575 8.505 1.575 8.505 1.535 8.295 1.535 8.295 1.575 8.025 1.575 8.025 1.535 7.815 1.535 7.815 1.995 7.545 1.995 7.545 1.955 7.335 1.955 7.335 2.415 7.065 2.415 7.065 2.375 6.855 2.375 6.855 2.835 6.585 2.835 6.585 2.795 6.375 2.795 6.375 2.835 6.105 2.835 6.105 2.795 5.895 2.795 5.895 2.835 5.625 2.835 5.625 1.115 5.415 1.115 5.415 3.925 5.625 3.925 5.625 3.045 5.895 3.045 5.895 3.085 6.105 3.085 6.105 3.045 6.375 3.045 6.375 3.085 6.585 3.085 6.585 3.045 6.855 3.045 6.855 3.085 7.065 3.085 7.065 2.625 7.335 2.625 7.335 2.665 7.545 2.665 7.545 2.205 7.815 2.205 7.815 2.245 8.025 2.245 8.025 1.785 8.295 1.785 8.295 1.825 8.505 1.825 8.505 1.785 8.775 1.785 8.775 1.825 8.985 1.825 8.985 1.785 9.255 1.785 9.255 1.825 9.465 1.825 9.465 1.785 9.735 1.785 9.735 1.825 9.945 1.825 9.945 0.695 ;
      POLYGON 6.855 1.115 6.855 1.575 6.585 1.575 6.585 1.785 6.855 1.785 6.855 1.825 7.065 1.825 7.065 1.365 7.335 1.365 7.335 1.405 7.545 1.405 7.545 1.115 7.335 1.115 7.335 1.155 7.065 1.155 7.065 1.115 ;
      POLYGON 8.295 0.695 8.295 0.985 8.505 0.985 8.505 0.945 8.775 0.945 8.775 0.985 8.985 0.985 8.985 0.945 9.255 0.945 9.255 0.985 9.465 0.985 9.465 0.695 9.255 0.695 9.255 0.735 8.985 0.735 8.985 0.695 8.775 0.695 8.775 0.735 8.505 0.735 8.505 0.695 ;
      RECT 8.295 2.375 8.505 4.345 ;
      RECT 9.255 2.375 9.465 4.345 ;
      RECT 10.215 2.375 10.425 4.345 ;
      RECT 11.175 0.695 11.385 3.085 ;
      RECT 11.655 1.535 11.865 3.505 ;
      POLYGON 12.135 0.695 12.135 3.925 12.345 3.925 12.345 1.785 12.615 1.785 12.615 1.825 12.825 1.825 12.825 1.785 13.095 1.785 13.095 1.825 13.305 1.825 13.305 1.535 13.095 1.535 13.095 1.575 12.825 1.575 12.825 1.535 12.615 1.535 12.615 1.575 12.345 1.575 12.345 0.695 ;
      POLYGON 14.055 0.695 14.055 3.675 13.785 3.675 13.785 3.635 13.575 3.635 13.575 3.925 13.785 3.925 13.785 3.885 14.055 3.885 14.055 3.925 14.265 3.925 14.265 1.785 14.535 1.785 14.535 1.825 14.745 1.825 14.745 1.785 15.015 1.785 15.015 1.825 15.225 1.825 15.225 1.785 15.495 1.785 15.495 1.825 15.705 1.825 15.705 1.535 15.495 1.535 15.495 1.575 15.225 1.575 15.225 1.535 15.015 1.535 15.015 1.575 14.745 1.575 14.745 1.535 14.535 1.535 14.535 1.575 14.265 1.575 14.265 0.695 ;
      POLYGON 15.015 0.695 15.015 0.985 15.225 0.985 15.225 0.945 15.495 0.945 15.495 0.985 15.705 0.985 15.705 0.945 15.975 0.945 15.975 1.535 16.185 1.535 16.185 0.695 15.975 0.695 15.975 0.735 15.705 0.735 15.705 0.695 15.495 0.695 15.495 0.735 15.225 0.735 15.225 0.695 ;
      POLYGON 15.975 3.215 15.975 4.095 15.705 4.095 15.705 4.055 15.495 4.055 15.495 4.345 15.705 4.345 15.705 4.305 15.975 4.305 15.975 4.345 16.185 4.345 16.185 3.215 ;
      POLYGON 16.455 1.955 16.455 4.345 16.665 4.345 16.665 4.305 16.935 4.305 16.935 4.345 17.145 4.345 17.145 4.305 17.415 4.305 17.415 4.345 17.625 4.345 17.625 4.305 17.895 4.305 17.895 4.345 18.105 4.345 18.105 4.055 17.895 4.055 17.895 4.095 17.625 4.095 17.625 4.055 17.415 4.055 17.415 4.095 17.145 4.095 17.145 4.055 16.935 4.055 16.935 4.095 16.665 4.095 16.665 1.955 ;
      POLYGON 17.415 0.695 17.415 0.985 17.625 0.985 17.625 0.945 17.895 0.945 17.895 0.985 18.105 0.985 18.105 0.945 18.375 0.945 18.375 4.345 18.585 4.345 18.585 0.695 18.375 0.695 18.375 0.735 18.105 0.735 18.105 0.695 17.895 0.695 17.895 0.735 17.625 0.735 17.625 0.695 ;
  END
END sdff
