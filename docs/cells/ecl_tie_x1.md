# ecl_tie_x1

Function: constant, Z_P = 1 and Z_N = 0 (Verilog `1'b1`, Liberty function "1" / "0").
Family ecl, drive x1; pins at the ECL level (one VBE below VCC): ecl_buf_x1's circuit with its inputs held and its high side sized for the receivers it holds (docs/spec.md 4.8), so its levels come from the same tail and track the buffer's over corner and temperature.
Size 113.76 x 12.6 um (1433 um2).

## Pins

| pin | direction |
|---|---|
| Z_P | output signal |
| Z_N | output signal |
| VB | input analog |
| VCC | inout power |
| VEE | inout ground |

## Schematic

From `schematics/ecl_tie_x1.cdl` (hand-written; the layout is checked against it):

```
* ecl_tie_x1 -- ECL tie: Z_P at the ECL high level, Z_N at the ECL low level (ecl_buf_x1 held)
* Hand-written reference schematic for LVS; not derived from the layout.
* ecl_buf_x1's circuit with its inputs held. QFH (base and collector on VCC) with QSH, QIH, RIH
* is a follower of VCC at the library's follower current: HI sits at the ECL high level and
* holds QA1's base, so QA1 takes the tail through cascode QC1 into RLN (YN low, Z_N low). QA2's
* base is on Z_N, below HI, so QA2 is off (YP high, Z_P high). Followers QF/QS/QI drive Z_P/Z_N
* as in the buffer; Z_P (the high rail, whose receivers draw base current) has two of them in
* parallel (QFP/QSP/QIP/RIP and QFP2/QSP2/QIP2/RIP2, each its own source), so each carries the
* buffer follower's current and half the receivers' base currents.
.SUBCKT ecl_tie_x1 Z_P Z_N VB VCC VEE
QFH VCC VCC HI VEE npn13G2 le=0.9u we=0.07u Nx=1
QSH HI HI HI3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIH HI3 VB HII VEE npn13G2 le=0.9u we=0.07u Nx=1
RIH HII VEE VEE rppd w=0.5u l=1.875u
QC1 YN VCC C1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QA1 C1 HI ET VEE npn13G2 le=0.9u we=0.07u Nx=1
QA2 C2 Z_N ET VEE npn13G2 le=0.9u we=0.07u Nx=1
QC2 YP VCC C2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QT ET VB NT VEE npn13G2 le=0.9u we=0.07u Nx=1
RE NT VEE VEE rppd w=2u l=2.045u
RLN VCC YN VEE rppd w=2u l=1.66u
RLP VCC YP VEE rppd w=2u l=1.66u
QFP VCC YP Z_P VEE npn13G2 le=0.9u we=0.07u Nx=1
QSP Z_P Z_P ZP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIP ZP3 VB ZPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIP ZPI VEE VEE rppd w=0.5u l=1.875u
QFP2 VCC YP Z_P VEE npn13G2 le=0.9u we=0.07u Nx=1
QSP2 Z_P Z_P ZP3B VEE npn13G2 le=0.9u we=0.07u Nx=1
QIP2 ZP3B VB ZPIB VEE npn13G2 le=0.9u we=0.07u Nx=1
RIP2 ZPIB VEE VEE rppd w=0.5u l=1.875u
QFN VCC YN Z_N VEE npn13G2 le=0.9u we=0.07u Nx=1
QSN Z_N Z_N ZN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIN ZN3 VB ZNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIN ZNI VEE VEE rppd w=0.5u l=1.875u
.ENDS
```

## Layout

![layout](img/ecl_tie_x1.png)

## Characterisation

DC test (idring/charact/tiebench.py): the extracted cell holding 8 inputs of ecl_buf_x1 on each rail (true inputs on Z_P), against that buffer's own levels; each rail within 5 mV (levels.match). No input, so no arc and no waveform.

| corner | T (C) | Z_P (V) | high diff (mV) | Z_N (V) | low diff (mV) | swing (mV) | VCC current (uA) | power (mW) | extra |
|---|---|---|---|---|---|---|---|---|---|
| fast | -40 | 2.4249 | -0.20 | 2.2164 | -1.29 | 208 | 2010 | 6.63 | Vce <= 1.26 V |
| fast | 27 | 2.4759 | -0.44 | 2.2252 | -1.61 | 251 | 2439 | 8.05 | Vce <= 1.30 V |
| fast | 125 | 2.5555 | -1.00 | 2.2443 | -2.10 | 311 | 3051 | 10.07 | Vce <= 1.37 V |
| slow | -40 | 2.4130 | -0.57 | 2.2029 | -1.25 | 210 | 1750 | 5.78 | Vce <= 1.23 V |
| slow | 27 | 2.4613 | -1.35 | 2.2130 | -1.65 | 248 | 2097 | 6.92 | Vce <= 1.27 V |
| slow | 125 | 2.5365 | -3.10 | 2.2351 | -2.37 | 301 | 2589 | 8.54 | Vce <= 1.34 V |
| typ | -40 | 2.4196 | -0.34 | 2.2099 | -1.25 | 210 | 1873 | 6.18 | Vce <= 1.25 V |
| typ | 27 | 2.4696 | -0.78 | 2.2194 | -1.59 | 250 | 2256 | 7.45 | Vce <= 1.29 V |
| typ | 125 | 2.5475 | -1.80 | 2.2401 | -2.16 | 307 | 2802 | 9.25 | Vce <= 1.36 V |

## Beside the kit

| | this cell (typ 27 C, 3.3 V) | sg13g2_tiehi (typ 25 C, 1.2 V) | sg13g2_tielo (typ 25 C, 1.2 V) |
|---|---|---|---|
| area (um2) | 1433 | 7.3 | 7.3 |
| static power | 7.45 mW | 0.0581 nW | 0.0578 nW |
