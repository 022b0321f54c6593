"""Electrical design of the library: the numbers every cell is sized from.

Why these values (README "Design"):
- Tail current 1 mA per unit (x1) in an Nx=1 npn13G2: the thesis (ch. 3.6.3) finds the
  fastest CML at 50-70 % of the peak-fT current; npn13G2 peaks near 2.5 mA (measured,
  reports/sim.md later), so 1 mA per emitter finger, scaled by Nx for x2/x4.
- Swing = I*RL and I = V_RE/RE with RL, RE both rppd: swing = V_RE*RL/RE, so resistor
  corner and temperature coefficient cancel and the swing follows V_RE, which the bias
  cell makes proportional to absolute temperature (Vref = VBE + ln(A1/A0)*VT).
- 250 mV at 27 C is 9.7 VT: above the switching criterion 4 VT + I*re (ch. 3.6.1, eq. 3.5)
  with margin, and it grows with T as VT does.
"""
from . import devices, spec

I_UNIT = 1.0e-3          # A, tail current of a x1 gate at 27 C
SWING = spec.get("swing.design")   # V, single-ended swing at 27 C (docs/spec.md 4.1)
V_RE = 0.300             # V, drop across the tail's emitter resistor at 27 C (PTAT)
RPPD_W_UNIT = 2.0        # um, rppd width of a x1 load; xN uses N times (current density)


def drive_nx(drive: int) -> int:
    """Emitter fingers for a drive strength: current density per finger stays at I_UNIT."""
    return drive


def load_resistor(drive: int):
    """(w, l) in um of the collector load rppd for a drive: R = SWING / (drive * I_UNIT)."""
    w = RPPD_W_UNIT * drive
    return w, devices.rppd_length(SWING / (drive * I_UNIT), w)


def tail_resistor(drive: int):
    """(w, l) in um of the tail emitter rppd: R = V_RE / (drive * I_UNIT)."""
    w = RPPD_W_UNIT * drive
    return w, devices.rppd_length(V_RE / (drive * I_UNIT), w)


# --- level shifters (emitter-follower chains) ----------------------------------------
# A lower input of a series-gated gate must sit one VBE (level 2) or two (level 3) below the
# CML level. Chain per input rail: EF (C=VCC) -> diode -> current source on VB -> rppd to VEE.
# The EF's emitter is level 2, the diode's emitter level 3; the diode keeps the current
# source at 3.3 - 2 VBE - V_RE like every tail. The current source runs at EF_FRACTION of the
# gate's tail current in one finger, so its VBE is lower by VT*ln(1/EF_FRACTION/drive)... and
# its emitter resistor takes the larger drop VB - VBE(I_EF) = V_RE + VT*ln(I_UNIT/I_EF).
EF_FRACTION = 0.3


def ef_current(drive: int) -> float:
    return EF_FRACTION * drive * I_UNIT


def ef_resistor(drive: int):
    """(w, l) um of a chain's current-source rppd (Nx=1 current source)."""
    import math
    i = ef_current(drive)
    v = V_RE + 0.0258640 * math.log(I_UNIT / i)        # VT at 27 C
    w = 0.5 if i <= 0.45e-3 else 1.0                     # rppd limit 1.2 mA/um
    return w, devices.rppd_length(v / i, w)


# --- the bias cell (cml_bias) ----------------------------------------------------------
# Core: an all-npn bandgap-type (Widlar) loop, vq = VBE(Q3) + (R2/R3)*ln(A2/A1)*VT, buffered
# onto VB by an emitter follower whose VBE the diode QX above vq gives back (cml_bias.py).
# A tail with emitter resistor RE on VB sees V_RE = VB - VBE(tail) ~ PTAT. Values chosen by
# schematic simulation (hbt_typ, 27 C) for V_RE = 0.30 V, 1.0 mA in a x1 tail; every measured
# figure is in reports/bias.md.
BIAS_NX1 = 1                 # A1: the diode-connected reference
BIAS_NX2 = 8                 # A2: area ratio A2/A1 = 8 -> ln 8 = 2.08
BIAS_R1 = (0.5, 3.9)         # rppd (w, l) um, vq -> Q1
BIAS_R2 = (0.5, 3.35)        # vq -> Q2 collector / Q3 base
BIAS_R3 = (1.0, 1.0)         # Q2 emitter -> VEE (the delta-VBE resistor)
BIAS_RF = (0.5, 2.5)         # VCC -> vrt, the feed


# --- characterisation conditions -------------------------------------------------------
T_NOM_K = 300.15             # 27 C, where SWING and V_RE are specified
SLEW_PS = spec.get("conditions.input_slew")   # library input transition, 10-90 % (docs/spec.md 2)
FANOUT = spec.get("conditions.fanout")        # every bench: the cell drives one copy of itself

# --- the swing band, stated before any run ----------------------------------------------
# A pair switches fully when its swing exceeds several VT plus the re drop (thesis eq. 3.5:
# Vpp > 4 VT + I*re). The needed swing therefore grows with T as VT does, so the band is
# stated in units of VT = kT/q at the simulated temperature:
#   low edge 6 VT: 4 VT for full switching (98 % of the tail in one side), + I*re
#     (npn13G2 re ~ 10-15 ohm: 10-20 mV at 1-1.4 mA = 0.5-0.8 VT at 27-125 C), + ~1 VT for
#     noise and mismatch; the thesis's 150 mV minimum at 27 C is 5.8 VT.
#   high edge 12 VT: the on-transistor's base-collector junction is forward biased by the
#     swing (input high = VCC, its collector low = VCC - swing); 12 VT = 0.41 V at 125 C,
#     kept below the ~0.5 V onset of saturation charge; larger swings only slow the gate.
# The design centre is SWING / VT(27 C) = 9.7 VT.
BAND_VT = spec.floats("swing.band_vt")     # docs/spec.md 4.1
K_Q = 8.617333262e-5         # Boltzmann constant over electron charge, V/K


def vt(temp_c: float) -> float:
    return K_Q * (temp_c + 273.15)


def band_mv(temp_c: float):
    """[lo, hi] of the swing band in mV at temp_c."""
    return [round(b * vt(temp_c) * 1e3, 1) for b in BAND_VT]

# --- bias placement ---------------------------------------------------------------------
# A gate's tail current may differ from that of a gate alone on its own bias cell by at most
# this fraction (2 % of current is 2 % of swing: a fifth of a VT at 9.7 VT).
BIAS_MAX_SPREAD = spec.get("bias.max_spread")
# The placement rule this spread gives, measured by charact/placement.py (typ and slow,
# -40 and 125 C) and checked against that measurement in the tests: one cml_bias in the
# middle of at most this many x1 tails on one VB track (a x2 counts twice; a chain's current
# source counts 0.3 per drive).
BIAS_GATES_PER_CELL = spec.get("bias.gates_per_cell")

# --- NLDM grid (Liberty): chosen from the measured ranges --------------------------------
# Input transitions: the library's own output transitions (10-90 %) run from about 5 ps (the
# fastest fall, typ -40 C) to about 45 ps (the slowest rise, aoi22 slow 125 C) (reports/sim.md).
# Loads per output rail: an x1 input rail is about 5 fF (pin capacitance, reports/table.md), so
# 3, 10 and 40 fF span fan-out 0.6 to 8. The converter's output drives CMOS: the pad's c2p (39 fF) is inside.
NLDM_SLEWS_PS = spec.floats("conditions.nldm_slews")
NLDM_LOADS_FF = spec.floats("conditions.nldm_loads")
NLDM_LOADS_CMOS_FF = spec.floats("conditions.nldm_loads_cmos")
# A CMOS input (cmos2cml_x1, docs/spec.md 4.8): its FO1 slew and NLDM transitions are a CMOS
# driver's (the pad's core side, a core gate), not the library's CML edges
SLEW_CMOS_PS = spec.get("conditions.input_slew_cmos")
NLDM_SLEWS_CMOS_PS = spec.floats("conditions.nldm_slews_cmos")
