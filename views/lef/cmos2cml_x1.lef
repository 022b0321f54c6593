# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cmos2cml_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cmos2cml_x1 0 0 ;
  SIZE 51.360 BY 12.600 ;
  SYMMETRY X ;
  SITE idring_cml ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 47.375 3.115 47.665 7.385 ;
    END
  END A
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.895 3.895 11.185 6.500 ;
    END
  END Z_P
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.135 3.895 5.425 6.500 ;
    END
  END Z_N
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.110 51.360 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 51.360 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 51.360 0.420 ;
    END
  END VEE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 40.130 10.680 45.290 11.050 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 2.255 1.620 4.815 1.860 ;
      RECT 2.255 1.860 2.545 5.180 ;
      RECT 2.860 9.660 4.820 9.960 ;
      RECT 2.860 11.880 4.820 12.180 ;
      RECT 2.915 3.890 5.425 4.145 ;
      RECT 2.915 4.145 4.765 9.660 ;
      RECT 3.490 2.095 4.190 3.650 ;
      RECT 8.015 1.620 10.575 1.860 ;
      RECT 8.015 1.860 8.305 6.020 ;
      RECT 8.620 9.660 10.580 9.960 ;
      RECT 8.620 11.880 10.580 12.180 ;
      RECT 8.675 3.890 11.185 4.145 ;
      RECT 8.675 4.145 10.525 9.660 ;
      RECT 9.250 2.095 9.950 3.650 ;
      RECT 13.720 1.620 16.335 1.860 ;
      RECT 13.720 1.860 14.120 3.890 ;
      RECT 13.720 3.890 16.285 4.130 ;
      RECT 15.010 2.095 15.710 3.650 ;
      RECT 19.480 2.675 19.880 3.890 ;
      RECT 19.480 3.890 22.045 4.130 ;
      RECT 19.535 2.530 19.825 2.675 ;
      RECT 20.145 1.620 22.910 1.860 ;
      RECT 20.770 2.095 21.470 3.650 ;
      RECT 25.000 0.420 26.960 0.865 ;
      RECT 25.000 3.170 26.960 3.470 ;
      RECT 29.330 0.420 29.490 3.900 ;
      RECT 29.890 4.115 30.210 4.405 ;
      RECT 30.095 2.550 30.385 3.250 ;
      RECT 30.160 1.900 30.320 2.550 ;
      RECT 30.160 3.250 30.320 3.900 ;
      RECT 30.990 0.420 31.150 3.900 ;
      RECT 32.170 8.320 32.630 8.620 ;
      RECT 32.170 11.880 32.630 12.180 ;
      RECT 32.255 7.920 32.545 8.320 ;
      RECT 34.310 0.420 34.470 3.900 ;
      RECT 34.840 4.115 35.160 4.405 ;
      RECT 35.075 2.550 35.365 3.250 ;
      RECT 35.140 1.900 35.300 2.550 ;
      RECT 35.140 3.250 35.300 3.900 ;
      RECT 35.970 0.420 36.130 3.900 ;
      RECT 37.170 8.320 37.630 8.620 ;
      RECT 37.170 11.880 37.630 12.180 ;
      RECT 37.255 7.920 37.545 8.320 ;
      RECT 40.200 7.600 40.360 10.680 ;
      RECT 40.440 7.095 40.760 7.385 ;
      RECT 40.645 8.250 40.935 8.950 ;
      RECT 40.710 7.600 40.870 8.250 ;
      RECT 40.710 8.950 40.870 9.600 ;
      RECT 41.950 0.420 42.110 2.900 ;
      RECT 42.190 3.115 42.510 3.405 ;
      RECT 42.395 2.050 42.460 2.750 ;
      RECT 42.460 1.900 42.620 2.900 ;
      RECT 42.620 2.050 42.685 2.750 ;
      RECT 44.530 7.600 44.690 10.680 ;
      RECT 44.740 7.095 45.060 7.385 ;
      RECT 44.975 8.250 45.265 8.950 ;
      RECT 45.040 7.600 45.200 8.250 ;
      RECT 45.040 8.950 45.200 9.600 ;
      RECT 46.280 0.420 46.440 2.900 ;
      RECT 46.490 3.115 46.810 3.405 ;
      RECT 46.725 2.050 46.790 2.750 ;
      RECT 46.790 1.900 46.950 2.900 ;
      RECT 46.950 2.050 47.015 2.750 ;
    LAYER Metal2 ;
      RECT 2.050 4.685 2.750 4.975 ;
      RECT 2.255 4.480 2.545 4.685 ;
      RECT 2.255 4.975 2.545 5.180 ;
      RECT 2.915 2.095 14.065 3.650 ;
      RECT 4.315 3.895 5.135 4.185 ;
      RECT 7.810 5.525 8.510 5.815 ;
      RECT 8.015 5.320 8.305 5.525 ;
      RECT 8.015 5.815 8.305 6.020 ;
      RECT 10.075 3.895 10.895 4.185 ;
      RECT 14.435 2.095 19.825 3.650 ;
      RECT 20.195 2.095 26.960 3.650 ;
      RECT 22.210 1.595 22.910 1.885 ;
      RECT 22.415 1.115 22.705 1.595 ;
      RECT 29.905 4.115 30.195 4.615 ;
      RECT 29.990 2.550 31.090 3.250 ;
      RECT 32.255 7.920 32.545 8.620 ;
      RECT 34.855 4.115 35.145 4.615 ;
      RECT 34.970 2.550 36.070 3.250 ;
      RECT 37.255 7.920 37.545 8.620 ;
      RECT 40.455 6.885 40.745 7.385 ;
      RECT 40.540 8.250 41.640 8.950 ;
      RECT 42.205 3.115 42.495 3.615 ;
      RECT 42.290 2.050 43.390 2.750 ;
      RECT 44.755 6.885 45.045 7.385 ;
      RECT 44.870 8.250 45.970 8.950 ;
      RECT 45.045 7.095 47.375 7.385 ;
      RECT 46.505 3.115 46.795 3.615 ;
      RECT 46.620 2.050 47.720 2.750 ;
      RECT 46.795 3.115 47.375 3.405 ;
    LAYER Metal3 ;
      RECT 2.050 4.640 28.310 5.020 ;
      RECT 7.810 5.480 28.810 5.860 ;
      RECT 29.905 4.115 30.195 4.615 ;
      RECT 30.405 2.550 30.695 3.250 ;
      RECT 32.255 7.920 32.545 8.620 ;
      RECT 34.855 4.115 35.145 4.615 ;
      RECT 35.355 2.550 35.645 3.250 ;
      RECT 37.255 7.920 37.545 8.620 ;
      RECT 40.455 6.885 40.745 7.385 ;
      RECT 40.955 8.250 41.245 8.950 ;
      RECT 42.205 3.115 42.495 3.615 ;
      RECT 42.705 2.050 42.995 2.750 ;
      RECT 44.755 6.885 45.045 7.385 ;
      RECT 45.255 8.250 45.545 8.950 ;
      RECT 46.505 3.115 46.795 3.615 ;
      RECT 47.005 2.050 47.295 2.750 ;
    LAYER Metal4 ;
      RECT 27.815 1.535 28.105 4.975 ;
      RECT 28.315 2.375 28.605 5.815 ;
      RECT 29.905 3.215 30.195 4.405 ;
      RECT 30.405 1.330 30.695 3.250 ;
      RECT 32.255 1.330 32.545 8.620 ;
      RECT 34.855 1.535 35.145 4.405 ;
      RECT 35.355 2.170 35.645 3.250 ;
      RECT 37.255 2.170 37.545 8.620 ;
      RECT 40.455 3.215 40.745 7.385 ;
      RECT 40.955 1.330 41.245 8.950 ;
      RECT 42.205 3.115 42.495 3.615 ;
      RECT 42.705 1.330 42.995 2.750 ;
      RECT 44.755 1.535 45.045 7.385 ;
      RECT 45.255 3.010 45.545 8.950 ;
      RECT 46.505 1.535 46.795 3.405 ;
      RECT 47.005 2.050 47.295 3.710 ;
    LAYER Metal5 ;
      RECT 27.815 1.580 32.255 1.780 ;
      RECT 28.315 2.420 37.255 2.620 ;
      RECT 29.905 3.260 47.005 3.460 ;
      RECT 30.405 1.330 30.695 1.580 ;
      RECT 30.405 1.780 30.695 2.030 ;
      RECT 32.255 1.330 32.545 2.030 ;
      RECT 34.855 1.580 42.705 1.780 ;
      RECT 35.355 2.170 35.645 2.420 ;
      RECT 35.355 2.620 35.645 2.870 ;
      RECT 37.255 2.170 37.545 2.870 ;
      RECT 40.955 1.330 41.245 1.580 ;
      RECT 40.955 1.780 41.245 2.030 ;
      RECT 42.705 1.330 42.995 2.030 ;
      RECT 44.755 1.580 46.795 1.780 ;
      RECT 45.255 3.010 45.545 3.260 ;
      RECT 45.255 3.460 45.545 3.710 ;
      RECT 47.005 3.010 47.295 3.710 ;
  END
END cmos2cml_x1

END LIBRARY
