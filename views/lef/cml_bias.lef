# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_bias
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_bias 0 0 ;
  SIZE 62.880 BY 12.600 ;
  SYMMETRY X ;
  SITE idring_cml ;
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.110 62.880 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 62.880 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 62.880 0.420 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 2.255 1.620 4.815 1.860 ;
      RECT 2.255 1.860 2.545 12.180 ;
      RECT 2.915 3.890 4.765 12.180 ;
      RECT 3.490 2.095 4.190 3.650 ;
      RECT 7.960 2.675 8.360 3.890 ;
      RECT 7.960 3.890 10.525 4.130 ;
      RECT 8.015 2.530 8.305 2.675 ;
      RECT 8.625 1.620 11.185 1.860 ;
      RECT 9.250 2.095 9.950 3.650 ;
      RECT 10.895 1.860 11.185 5.180 ;
      RECT 13.720 1.620 17.150 1.860 ;
      RECT 13.720 1.860 14.120 3.890 ;
      RECT 13.720 3.890 16.285 4.130 ;
      RECT 15.010 2.095 15.710 3.650 ;
      RECT 19.240 0.420 21.200 0.865 ;
      RECT 19.240 3.170 21.200 3.470 ;
      RECT 23.855 1.620 26.415 1.860 ;
      RECT 23.855 1.860 24.145 5.180 ;
      RECT 24.515 3.890 26.365 8.820 ;
      RECT 25.090 2.095 25.790 3.650 ;
      RECT 25.210 8.820 25.670 9.120 ;
      RECT 25.210 11.880 25.670 12.180 ;
      RECT 29.560 2.675 29.960 3.890 ;
      RECT 29.560 3.890 32.125 4.130 ;
      RECT 29.615 2.530 29.905 2.675 ;
      RECT 30.225 1.620 32.785 1.860 ;
      RECT 30.275 4.130 32.125 7.720 ;
      RECT 30.850 0.420 31.550 0.945 ;
      RECT 30.850 2.095 31.550 3.650 ;
      RECT 30.970 7.720 31.430 8.020 ;
      RECT 30.970 11.630 31.975 11.930 ;
      RECT 32.495 1.860 32.785 5.605 ;
      RECT 35.375 1.620 35.665 6.440 ;
      RECT 35.665 1.620 50.885 1.860 ;
      RECT 36.035 3.900 50.835 4.340 ;
      RECT 36.610 2.095 37.310 3.650 ;
      RECT 38.460 2.095 39.160 3.650 ;
      RECT 40.310 2.095 41.010 3.650 ;
      RECT 42.160 2.095 42.860 3.650 ;
      RECT 44.010 2.095 44.710 3.650 ;
      RECT 45.860 2.095 46.560 3.650 ;
      RECT 47.710 2.095 48.410 3.650 ;
      RECT 49.560 2.095 50.260 3.650 ;
      RECT 53.790 0.420 54.750 0.865 ;
      RECT 53.790 2.125 54.750 2.425 ;
      RECT 57.455 1.620 60.015 1.860 ;
      RECT 57.455 1.860 57.745 6.440 ;
      RECT 58.115 3.890 59.965 7.170 ;
      RECT 58.690 0.420 59.390 0.945 ;
      RECT 58.690 2.095 59.390 3.650 ;
      RECT 58.810 7.170 59.270 7.470 ;
      RECT 58.810 11.630 59.815 11.930 ;
    LAYER Metal2 ;
      RECT 2.915 2.095 8.305 3.650 ;
      RECT 8.675 2.095 14.065 3.650 ;
      RECT 10.690 4.685 11.390 4.975 ;
      RECT 10.895 1.115 11.185 2.095 ;
      RECT 10.895 4.480 11.185 4.685 ;
      RECT 10.895 4.975 11.185 5.180 ;
      RECT 14.435 2.095 21.200 3.650 ;
      RECT 16.450 1.595 17.150 1.885 ;
      RECT 16.655 1.115 16.945 1.595 ;
      RECT 23.650 4.685 24.350 4.975 ;
      RECT 23.855 4.480 24.145 4.685 ;
      RECT 23.855 4.975 24.145 5.180 ;
      RECT 24.515 2.095 29.905 3.650 ;
      RECT 24.610 3.865 25.310 4.155 ;
      RECT 24.610 4.685 25.310 4.975 ;
      RECT 24.815 4.155 25.105 4.685 ;
      RECT 30.275 2.095 32.125 3.650 ;
      RECT 30.370 3.865 31.070 4.155 ;
      RECT 30.370 4.685 31.070 4.975 ;
      RECT 30.575 4.155 30.865 4.685 ;
      RECT 30.850 0.655 31.550 2.095 ;
      RECT 31.685 5.315 31.975 11.925 ;
      RECT 32.495 5.210 32.785 5.710 ;
      RECT 35.170 5.945 35.870 6.235 ;
      RECT 35.375 5.740 35.665 5.945 ;
      RECT 35.375 6.235 35.665 6.440 ;
      RECT 36.035 2.095 54.750 3.650 ;
      RECT 36.130 3.975 36.830 4.265 ;
      RECT 36.335 4.265 36.625 5.605 ;
      RECT 57.250 5.945 57.950 6.235 ;
      RECT 57.455 5.740 57.745 5.945 ;
      RECT 57.455 6.235 57.745 6.440 ;
      RECT 58.115 2.095 59.965 3.650 ;
      RECT 58.210 3.865 58.910 4.155 ;
      RECT 58.210 5.945 58.910 6.235 ;
      RECT 58.415 4.155 58.705 5.945 ;
      RECT 58.690 0.655 59.390 2.095 ;
      RECT 59.320 4.685 60.020 4.975 ;
      RECT 59.525 4.975 59.815 11.925 ;
    LAYER Metal3 ;
      RECT 10.690 4.640 25.310 5.020 ;
      RECT 30.370 4.640 60.020 5.020 ;
      RECT 31.685 5.360 36.625 5.560 ;
      RECT 35.170 5.900 58.910 6.280 ;
  END
END cml_bias

END LIBRARY
