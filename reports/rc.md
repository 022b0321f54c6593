# Wiring resistance: C-only, RC before and RC after the layout change

Regenerate: `idring rc report` (from the table's typ 27 C records, `idring table`). Target (docs/spec.md 4.6): every arc at typ 27 C, extracted with the wiring's R and C, at most 1 x the C-only figure published before; area +5 % at most per cell.

- C-only: commit 41e3f6b: views/lib/idring_typ_3p30V_27C.lib (NLDM at 15 ps / 10 fF, 40 fF for CMOS outputs), reports/sim.md (FO1), typ 27 C; CC netlists, PTAT source.
- RC before: commit 41e3f6b's layouts (before the layout change), RC netlists, typ 27 C, measured with the benches of the commit that froze it (idring/charact/bench.py at 361ef26) (`idring table --corner typ --temp 27` on that tree with this extraction) but for one detail: the library levels were then taken in one input state of the reference buffer, not the mean of both (0.7 mV of 250 mV on the swing of the source).
- RC after: this tree's layouts, RC netlists (klayout-pex 2.5D RC, TICER-reduced), sources at the library's levels (charact/levels.py).

88 of 129 arc figures meet the target. FO1: the bench delay driving a copy of itself; NLDM: cell_rise/cell_fall at 15 ps and 10 fF per rail (40 fF CMOS).

Not compared: cmos2cml_x1, cml_tie_x1, ecl_tie_x1 (laid out after 41e3f6b: no C-only figure).

| cell | area C-only (um2) | area now | growth | arc | kind | C-only (ps) | RC before (ps) | RC after (ps) | after/C-only | met |
|---|---|---|---|---|---|---|---|---|---|---|
| cml2cmos_x1 | 1978 | 1978 | -0.0 % | A>Z | FO1 | 651.20 | 655.60 | 665.10 | 1.021 | no |
| cml2cmos_x1 | 1978 | 1978 | -0.0 % | A>Z positive | NLDM rise | 755.20 | 764.60 | 767.60 | 1.016 | no |
| cml2cmos_x1 | 1978 | 1978 | -0.0 % | A>Z positive | NLDM fall | 564.90 | 563.10 | 595.30 | 1.054 | no |
| cml_and2_x1 | 1022 | 998 | -2.4 % | A>Z | FO1 | 3.39 | 3.50 | 3.48 | 1.027 | no |
| cml_and2_x1 | 1022 | 998 | -2.4 % | B>Z | FO1 | 8.52 | 9.60 | 8.02 | 0.941 | yes |
| cml_and2_x1 | 1022 | 998 | -2.4 % | A>Z positive | NLDM rise | 4.36 | 4.54 | 4.46 | 1.024 | no |
| cml_and2_x1 | 1022 | 998 | -2.4 % | A>Z positive | NLDM fall | 4.40 | 4.56 | 4.51 | 1.027 | no |
| cml_and2_x1 | 1022 | 998 | -2.4 % | B>Z positive | NLDM rise | 9.68 | 10.82 | 9.37 | 0.968 | yes |
| cml_and2_x1 | 1022 | 998 | -2.4 % | B>Z positive | NLDM fall | 8.90 | 10.15 | 8.72 | 0.980 | yes |
| cml_and2_x2 | 1204 | 1179 | -2.0 % | A>Z | FO1 | 3.21 | 3.43 | 3.33 | 1.037 | no |
| cml_and2_x2 | 1204 | 1179 | -2.0 % | B>Z | FO1 | 7.64 | 9.57 | 7.96 | 1.042 | no |
| cml_and2_x2 | 1204 | 1179 | -2.0 % | A>Z positive | NLDM rise | 3.35 | 3.63 | 3.44 | 1.028 | no |
| cml_and2_x2 | 1204 | 1179 | -2.0 % | A>Z positive | NLDM fall | 3.39 | 3.64 | 3.51 | 1.036 | no |
| cml_and2_x2 | 1204 | 1179 | -2.0 % | B>Z positive | NLDM rise | 8.18 | 10.22 | 8.62 | 1.054 | no |
| cml_and2_x2 | 1204 | 1179 | -2.0 % | B>Z positive | NLDM fall | 7.45 | 9.65 | 8.01 | 1.076 | no |
| cml_and3_x1 | 1748 | 1724 | -1.4 % | A>Z | FO1 | 3.52 | 3.62 | 3.60 | 1.023 | no |
| cml_and3_x1 | 1748 | 1724 | -1.4 % | B>Z | FO1 | 11.38 | 13.25 | 9.17 | 0.806 | yes |
| cml_and3_x1 | 1748 | 1724 | -1.4 % | C>Z | FO1 | 14.09 | 15.63 | 13.41 | 0.952 | yes |
| cml_and3_x1 | 1748 | 1724 | -1.4 % | A>Z positive | NLDM rise | 4.54 | 4.71 | 4.63 | 1.020 | no |
| cml_and3_x1 | 1748 | 1724 | -1.4 % | A>Z positive | NLDM fall | 4.55 | 4.70 | 4.65 | 1.022 | no |
| cml_and3_x1 | 1748 | 1724 | -1.4 % | B>Z positive | NLDM rise | 11.90 | 13.77 | 10.06 | 0.845 | yes |
| cml_and3_x1 | 1748 | 1724 | -1.4 % | B>Z positive | NLDM fall | 11.71 | 13.67 | 10.32 | 0.881 | yes |
| cml_and3_x1 | 1748 | 1724 | -1.4 % | C>Z positive | NLDM rise | 15.13 | 16.73 | 14.55 | 0.962 | yes |
| cml_and3_x1 | 1748 | 1724 | -1.4 % | C>Z positive | NLDM fall | 14.53 | 16.22 | 14.19 | 0.977 | yes |
| cml_aoi21_x1 | 1820 | 1796 | -1.3 % | A1>Z | FO1 | 13.16 | 15.01 | 9.77 | 0.742 | yes |
| cml_aoi21_x1 | 1820 | 1796 | -1.3 % | A2>Z | FO1 | 4.97 | 4.96 | 4.29 | 0.863 | yes |
| cml_aoi21_x1 | 1820 | 1796 | -1.3 % | B1>Z | FO1 | 15.86 | 18.07 | 13.70 | 0.864 | yes |
| cml_aoi21_x1 | 1820 | 1796 | -1.3 % | A1>Z negative | NLDM rise | 13.03 | 15.06 | 10.63 | 0.816 | yes |
| cml_aoi21_x1 | 1820 | 1796 | -1.3 % | A1>Z negative | NLDM fall | 14.49 | 16.43 | 11.52 | 0.795 | yes |
| cml_aoi21_x1 | 1820 | 1796 | -1.3 % | A2>Z negative | NLDM rise | 6.24 | 6.34 | 5.69 | 0.912 | yes |
| cml_aoi21_x1 | 1820 | 1796 | -1.3 % | A2>Z negative | NLDM fall | 6.30 | 6.44 | 5.67 | 0.900 | yes |
| cml_aoi21_x1 | 1820 | 1796 | -1.3 % | B1>Z negative | NLDM rise | 16.41 | 18.70 | 14.77 | 0.900 | yes |
| cml_aoi21_x1 | 1820 | 1796 | -1.3 % | B1>Z negative | NLDM fall | 17.60 | 20.10 | 15.47 | 0.879 | yes |
| cml_aoi22_x1 | 2818 | 2794 | -0.8 % | A1>Z | FO1 | 21.72 | 24.92 | 20.75 | 0.955 | yes |
| cml_aoi22_x1 | 2818 | 2794 | -0.8 % | A2>Z | FO1 | 29.23 | 33.64 | 25.84 | 0.884 | yes |
| cml_aoi22_x1 | 2818 | 2794 | -0.8 % | B1>Z | FO1 | 16.49 | 19.32 | 11.77 | 0.714 | yes |
| cml_aoi22_x1 | 2818 | 2794 | -0.8 % | B2>Z | FO1 | 5.03 | 5.04 | 4.61 | 0.917 | yes |
| cml_aoi22_x1 | 2818 | 2794 | -0.8 % | A1>Z negative | NLDM rise | 21.71 | 24.67 | 21.02 | 0.968 | yes |
| cml_aoi22_x1 | 2818 | 2794 | -0.8 % | A1>Z negative | NLDM fall | 22.89 | 26.38 | 21.68 | 0.947 | yes |
| cml_aoi22_x1 | 2818 | 2794 | -0.8 % | A2>Z negative | NLDM rise | 28.45 | 32.36 | 25.77 | 0.906 | yes |
| cml_aoi22_x1 | 2818 | 2794 | -0.8 % | A2>Z negative | NLDM fall | 30.19 | 35.14 | 27.01 | 0.895 | yes |
| cml_aoi22_x1 | 2818 | 2794 | -0.8 % | B1>Z negative | NLDM rise | 16.17 | 19.10 | 12.27 | 0.759 | yes |
| cml_aoi22_x1 | 2818 | 2794 | -0.8 % | B1>Z negative | NLDM fall | 17.24 | 20.03 | 13.24 | 0.768 | yes |
| cml_aoi22_x1 | 2818 | 2794 | -0.8 % | B2>Z negative | NLDM rise | 6.26 | 6.35 | 5.86 | 0.935 | yes |
| cml_aoi22_x1 | 2818 | 2794 | -0.8 % | B2>Z negative | NLDM fall | 6.28 | 6.40 | 5.91 | 0.941 | yes |
| cml_buf_x1 | 345 | 345 | +0.0 % | A>Z | FO1 | 3.02 | 3.14 | 3.11 | 1.030 | no |
| cml_buf_x1 | 345 | 345 | +0.0 % | A>Z positive | NLDM rise | 4.14 | 4.33 | 4.25 | 1.026 | no |
| cml_buf_x1 | 345 | 345 | +0.0 % | A>Z positive | NLDM fall | 3.70 | 3.89 | 3.81 | 1.031 | no |
| cml_buf_x2 | 466 | 466 | -0.0 % | A>Z | FO1 | 2.93 | 3.17 | 3.05 | 1.041 | no |
| cml_buf_x2 | 466 | 466 | -0.0 % | A>Z positive | NLDM rise | 3.23 | 3.51 | 3.34 | 1.034 | no |
| cml_buf_x2 | 466 | 466 | -0.0 % | A>Z positive | NLDM fall | 2.75 | 3.06 | 2.87 | 1.043 | no |
| cml_buf_x4 | 714 | 714 | -0.0 % | A>Z | FO1 | 2.88 | 3.36 | 3.07 | 1.066 | no |
| cml_buf_x4 | 714 | 714 | -0.0 % | A>Z positive | NLDM rise | 2.72 | 3.21 | 2.86 | 1.053 | no |
| cml_buf_x4 | 714 | 714 | -0.0 % | A>Z positive | NLDM fall | 2.21 | 2.76 | 2.38 | 1.075 | no |
| cml_div2_x1 | 1657 | 1657 | +0.0 % | CK>Q | FO1 | 16.78 | 18.90 | 15.96 | 0.951 | yes |
| cml_div2_x1 | 1657 | 1657 | +0.0 % | CK>Q edge | NLDM rise | 17.72 | 19.86 | 16.57 | 0.935 | yes |
| cml_div2_x1 | 1657 | 1657 | +0.0 % | CK>Q edge | NLDM fall | 19.04 | 21.13 | 17.03 | 0.894 | yes |
| cml_latch_x1 | 1095 | 1095 | -0.0 % | CK>Q | FO1 | 11.78 | 12.88 | 11.10 | 0.942 | yes |
| cml_latch_x1 | 1095 | 1095 | -0.0 % | D>Q | FO1 | 6.07 | 6.05 | 5.60 | 0.923 | yes |
| cml_latch_x1 | 1095 | 1095 | -0.0 % | CK>Q edge | NLDM rise | 12.43 | 13.68 | 12.10 | 0.973 | yes |
| cml_latch_x1 | 1095 | 1095 | -0.0 % | CK>Q edge | NLDM fall | 12.74 | 13.97 | 12.20 | 0.958 | yes |
| cml_latch_x1 | 1095 | 1095 | -0.0 % | D>Q positive | NLDM rise | 7.21 | 7.26 | 6.73 | 0.934 | yes |
| cml_latch_x1 | 1095 | 1095 | -0.0 % | D>Q positive | NLDM fall | 7.20 | 7.21 | 6.71 | 0.932 | yes |
| cml_nand4_x1 | 2746 | 2722 | -0.9 % | A>Z | FO1 | 11.01 | 12.64 | 8.72 | 0.792 | yes |
| cml_nand4_x1 | 2746 | 2722 | -0.9 % | B>Z | FO1 | 19.66 | 22.93 | 15.95 | 0.811 | yes |
| cml_nand4_x1 | 2746 | 2722 | -0.9 % | C>Z | FO1 | 21.73 | 24.58 | 19.34 | 0.890 | yes |
| cml_nand4_x1 | 2746 | 2722 | -0.9 % | D>Z | FO1 | 8.61 | 9.86 | 9.51 | 1.105 | no |
| cml_nand4_x1 | 2746 | 2722 | -0.9 % | A>Z negative | NLDM rise | 12.12 | 13.72 | 10.01 | 0.826 | yes |
| cml_nand4_x1 | 2746 | 2722 | -0.9 % | A>Z negative | NLDM fall | 12.15 | 13.68 | 9.93 | 0.817 | yes |
| cml_nand4_x1 | 2746 | 2722 | -0.9 % | B>Z negative | NLDM rise | 20.07 | 22.55 | 16.70 | 0.832 | yes |
| cml_nand4_x1 | 2746 | 2722 | -0.9 % | B>Z negative | NLDM fall | 20.02 | 24.11 | 16.86 | 0.842 | yes |
| cml_nand4_x1 | 2746 | 2722 | -0.9 % | C>Z negative | NLDM rise | 22.59 | 24.78 | 20.03 | 0.887 | yes |
| cml_nand4_x1 | 2746 | 2722 | -0.9 % | C>Z negative | NLDM fall | 22.67 | 26.27 | 20.66 | 0.911 | yes |
| cml_nand4_x1 | 2746 | 2722 | -0.9 % | D>Z negative | NLDM rise | 9.01 | 10.32 | 10.01 | 1.111 | no |
| cml_nand4_x1 | 2746 | 2722 | -0.9 % | D>Z negative | NLDM fall | 9.79 | 11.11 | 10.65 | 1.087 | no |
| cml_nor6_x1 | 4469 | 4445 | -0.5 % | A>Z | FO1 | 18.12 | 23.23 | 8.76 | 0.483 | yes |
| cml_nor6_x1 | 4469 | 4445 | -0.5 % | B>Z | FO1 | 26.55 | 33.61 | 16.27 | 0.613 | yes |
| cml_nor6_x1 | 4469 | 4445 | -0.5 % | C>Z | FO1 | 29.47 | 36.23 | 20.17 | 0.684 | yes |
| cml_nor6_x1 | 4469 | 4445 | -0.5 % | D>Z | FO1 | 14.74 | 17.01 | 14.87 | 1.009 | no |
| cml_nor6_x1 | 4469 | 4445 | -0.5 % | E>Z | FO1 | 23.11 | 27.09 | 22.48 | 0.973 | yes |
| cml_nor6_x1 | 4469 | 4445 | -0.5 % | F>Z | FO1 | 25.88 | 29.73 | 28.69 | 1.109 | no |
| cml_nor6_x1 | 4469 | 4445 | -0.5 % | A>Z negative | NLDM rise | 18.15 | 22.98 | 9.54 | 0.526 | yes |
| cml_nor6_x1 | 4469 | 4445 | -0.5 % | A>Z negative | NLDM fall | 19.69 | 24.91 | 10.45 | 0.531 | yes |
| cml_nor6_x1 | 4469 | 4445 | -0.5 % | B>Z negative | NLDM rise | 25.88 | 34.38 | 16.77 | 0.648 | yes |
| cml_nor6_x1 | 4469 | 4445 | -0.5 % | B>Z negative | NLDM fall | 28.17 | 33.69 | 17.55 | 0.623 | yes |
| cml_nor6_x1 | 4469 | 4445 | -0.5 % | C>Z negative | NLDM rise | 29.38 | 37.55 | 20.87 | 0.710 | yes |
| cml_nor6_x1 | 4469 | 4445 | -0.5 % | C>Z negative | NLDM fall | 31.39 | 36.58 | 21.56 | 0.687 | yes |
| cml_nor6_x1 | 4469 | 4445 | -0.5 % | D>Z negative | NLDM rise | 15.26 | 17.62 | 14.99 | 0.982 | yes |
| cml_nor6_x1 | 4469 | 4445 | -0.5 % | D>Z negative | NLDM fall | 15.70 | 17.92 | 16.05 | 1.022 | no |
| cml_nor6_x1 | 4469 | 4445 | -0.5 % | E>Z negative | NLDM rise | 22.95 | 27.69 | 22.57 | 0.983 | yes |
| cml_nor6_x1 | 4469 | 4445 | -0.5 % | E>Z negative | NLDM fall | 23.66 | 26.89 | 23.39 | 0.989 | yes |
| cml_nor6_x1 | 4469 | 4445 | -0.5 % | F>Z negative | NLDM rise | 26.51 | 30.90 | 28.57 | 1.078 | no |
| cml_nor6_x1 | 4469 | 4445 | -0.5 % | F>Z negative | NLDM fall | 26.48 | 29.72 | 29.76 | 1.124 | no |
| cml_oai21_x1 | 1820 | 1796 | -1.3 % | A1>Z | FO1 | 13.82 | 15.79 | 10.42 | 0.754 | yes |
| cml_oai21_x1 | 1820 | 1796 | -1.3 % | A2>Z | FO1 | 4.96 | 4.95 | 4.26 | 0.859 | yes |
| cml_oai21_x1 | 1820 | 1796 | -1.3 % | B1>Z | FO1 | 15.44 | 17.04 | 14.38 | 0.931 | yes |
| cml_oai21_x1 | 1820 | 1796 | -1.3 % | A1>Z negative | NLDM rise | 13.47 | 15.41 | 11.21 | 0.832 | yes |
| cml_oai21_x1 | 1820 | 1796 | -1.3 % | A1>Z negative | NLDM fall | 15.39 | 17.67 | 12.19 | 0.792 | yes |
| cml_oai21_x1 | 1820 | 1796 | -1.3 % | A2>Z negative | NLDM rise | 6.26 | 6.36 | 5.65 | 0.903 | yes |
| cml_oai21_x1 | 1820 | 1796 | -1.3 % | A2>Z negative | NLDM fall | 6.28 | 6.41 | 5.66 | 0.902 | yes |
| cml_oai21_x1 | 1820 | 1796 | -1.3 % | B1>Z negative | NLDM rise | 16.12 | 17.99 | 15.50 | 0.962 | yes |
| cml_oai21_x1 | 1820 | 1796 | -1.3 % | B1>Z negative | NLDM fall | 16.72 | 18.39 | 16.03 | 0.959 | yes |
| cml_or3_x1 | 1748 | 1724 | -1.4 % | A>Z | FO1 | 3.52 | 3.62 | 3.60 | 1.023 | no |
| cml_or3_x1 | 1748 | 1724 | -1.4 % | B>Z | FO1 | 11.45 | 13.34 | 9.20 | 0.803 | yes |
| cml_or3_x1 | 1748 | 1724 | -1.4 % | C>Z | FO1 | 13.90 | 15.43 | 13.76 | 0.990 | yes |
| cml_or3_x1 | 1748 | 1724 | -1.4 % | A>Z positive | NLDM rise | 4.80 | 4.94 | 4.89 | 1.020 | no |
| cml_or3_x1 | 1748 | 1724 | -1.4 % | A>Z positive | NLDM fall | 4.25 | 4.43 | 4.34 | 1.020 | no |
| cml_or3_x1 | 1748 | 1724 | -1.4 % | B>Z positive | NLDM rise | 12.38 | 14.38 | 10.71 | 0.865 | yes |
| cml_or3_x1 | 1748 | 1724 | -1.4 % | B>Z positive | NLDM fall | 11.37 | 13.26 | 9.80 | 0.862 | yes |
| cml_or3_x1 | 1748 | 1724 | -1.4 % | C>Z positive | NLDM rise | 14.73 | 16.48 | 15.38 | 1.044 | no |
| cml_or3_x1 | 1748 | 1724 | -1.4 % | C>Z positive | NLDM fall | 14.53 | 16.04 | 14.15 | 0.974 | yes |
| ecl_and2_x1 | 1579 | 1579 | -0.0 % | A>Z | FO1 | 7.49 | 8.09 | 7.29 | 0.973 | yes |
| ecl_and2_x1 | 1579 | 1579 | -0.0 % | B>Z | FO1 | 12.63 | 14.23 | 12.62 | 0.999 | yes |
| ecl_and2_x1 | 1579 | 1579 | -0.0 % | A>Z positive | NLDM rise | 8.81 | 9.42 | 8.76 | 0.994 | yes |
| ecl_and2_x1 | 1579 | 1579 | -0.0 % | A>Z positive | NLDM fall | 8.13 | 8.85 | 7.81 | 0.960 | yes |
| ecl_and2_x1 | 1579 | 1579 | -0.0 % | B>Z positive | NLDM rise | 13.16 | 14.82 | 13.57 | 1.031 | no |
| ecl_and2_x1 | 1579 | 1579 | -0.0 % | B>Z positive | NLDM fall | 13.26 | 15.09 | 13.19 | 0.995 | yes |
| ecl_aoi21_x1 | 3084 | 3084 | +0.0 % | A1>Z | FO1 | 19.23 | 21.60 | 19.01 | 0.989 | yes |
| ecl_aoi21_x1 | 3084 | 3084 | +0.0 % | A2>Z | FO1 | 24.04 | 27.45 | 23.81 | 0.990 | yes |
| ecl_aoi21_x1 | 3084 | 3084 | +0.0 % | B1>Z | FO1 | 12.63 | 14.46 | 13.35 | 1.057 | no |
| ecl_aoi21_x1 | 3084 | 3084 | +0.0 % | A1>Z negative | NLDM rise | 19.17 | 21.68 | 18.96 | 0.989 | yes |
| ecl_aoi21_x1 | 3084 | 3084 | +0.0 % | A1>Z negative | NLDM fall | 20.71 | 23.00 | 20.68 | 0.999 | yes |
| ecl_aoi21_x1 | 3084 | 3084 | +0.0 % | A2>Z negative | NLDM rise | 24.34 | 28.08 | 24.17 | 0.993 | yes |
| ecl_aoi21_x1 | 3084 | 3084 | +0.0 % | A2>Z negative | NLDM fall | 24.50 | 27.86 | 24.66 | 1.007 | no |
| ecl_aoi21_x1 | 3084 | 3084 | +0.0 % | B1>Z negative | NLDM rise | 13.53 | 15.48 | 14.07 | 1.040 | no |
| ecl_aoi21_x1 | 3084 | 3084 | +0.0 % | B1>Z negative | NLDM fall | 13.83 | 15.93 | 14.89 | 1.077 | no |
| ecl_buf_x1 | 925 | 925 | +0.0 % | A>Z | FO1 | 6.41 | 6.91 | 6.36 | 0.992 | yes |
| ecl_buf_x1 | 925 | 925 | +0.0 % | A>Z positive | NLDM rise | 7.62 | 8.18 | 7.62 | 1.000 | yes |
| ecl_buf_x1 | 925 | 925 | +0.0 % | A>Z positive | NLDM fall | 7.05 | 7.66 | 6.96 | 0.987 | yes |
