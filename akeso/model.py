# -----------------------------------------------------------------------------
# model.py  Behavioural model of the modulator's errors and losses
# -----------------------------------------------------------------------------

from dataclasses import dataclass


# ---------------------------------------------------------------------------
# Parameters from the block simulations
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Parameters:
    """Figures of the blocks at one corner, in SI units.

    Linear-stage current is positive when the stage sources into VOUT. S is
    (VGP - VGPQ) + (VGN - VGNQ) and falls as the stage sources more.
    """

    supply_v: float

    # switch arrays and driver
    pmos_ron_ohm: float
    nmos_ron_ohm: float
    lx_capacitance_f: float
    drive_energy_j: float          # from the supplies per on/off cycle of both arrays
    diode_drop_v: float            # body diode at 100 mA

    # comparator trips on S, after the trim
    hs_on_v: float                 # S falling: PMOS array asked on
    hs_off_v: float                # S rising: PMOS array released
    ls_on_v: float                 # S rising: NMOS array asked on
    ls_off_v: float                # S falling: NMOS array released

    # S crossing to the array's channel current crossing 5 mA
    pmos_on_delay_s: float
    pmos_off_delay_s: float
    nmos_on_delay_s: float
    nmos_off_delay_s: float

    # linear stage
    sense_current_a: tuple         # DC sweep of the output current
    sense_voltage_v: tuple         # S at those currents
    sense_lag_s: float             # S behind a step of output current
    bandwidth_hz: float            # closed loop, gain 2
    output_resistance_ohm: float   # closed-loop output impedance fitted as R + sL
    output_inductance_h: float
    noise_vrms: float              # output noise from .noise over the stated band
    quiescent_a: float             # supply current at idle, switcher idle

    # application
    load_ohm: float = 25.0
    coil_h: float = 4.7e-6
    coil_ohm: float = 1.0
    gain: float = 2.0
    bond_h: float = 0.5e-9         # two wires on PVDD, the same on PGND
