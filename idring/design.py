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
from . import devices

I_UNIT = 1.0e-3          # A, tail current of a x1 gate at 27 C
SWING = 0.250            # V, single-ended swing at 27 C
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
