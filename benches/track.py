#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# track.py  Whole modulator tracking a 1 MHz envelope
# -----------------------------------------------------------------------------

import sys

from akeso import measure, ngspice
from akeso.ngspice_tester import NgspiceTester
from akeso.trim import Trimmer, TrimError

LOAD_OHM = 25.0
SETTLE = 1e-6
MEASURED = 2e-6

COLUMNS = ["time", "v(env)", "v(vout)", "v(lx)", "v(xdut.xcore.gp)", "v(xdut.xcore.gn)",
           "i(vsup_core)", "i(vsup_power)", "i(lcoil)"]

DECK = """\
akeso-tracker tracking a 2.5 V +/- 1.5 V, 1 MHz envelope into 25 ohm

{preamble}

* supplies through package and board
vsup_core   sup_core  0 {{vdd}}
rsup_core   sup_core  sup_core_r 20m
lsup_core   sup_core_r vdd 1n
vsup_power  sup_power 0 {{vdd}}
rsup_power  sup_power sup_power_r 20m
lsup_power  sup_power_r pvdd 1n

* envelope through 50 ohm
venv env 0 sin(1.25 0.75 1meg)
renv env vref 50

* logic pins, SWEN rising after the operating point
ven     en_s    0 {{vdd}}
ren     en_s    en 1k
vswen   swen_s  0 pulse(0 {{vdd}} 100n 2n 2n 10 20)
rswen   swen_s  swen 1k
vtest   test_s  0 0
rtest   test_s  test 1k
vtsel   tsel_s  0 0
rtsel   tsel_s  tsel 1k
ratest  atest   0 1k
{trim_sources}

* macro, coil and PA load
xdut vdd pvdd 0 vref vout lx en swen trim3 trim2 trim1 trim0 test tsel atest tout akeso
lcoil  lx coil_r 4.7u
rcoil  coil_r vout 1
rload  vout 0 {load}
ctout  tout 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(env) v(vout) v(lx) v(xdut.xcore.gp) v(xdut.xcore.gn) i(vsup_core) i(vsup_power) i(lcoil)
tran 0.1n {stop} 0 0.1n
wrdata track.dat v(env) v(vout) v(lx) v(xdut.xcore.gp) v(xdut.xcore.gn) i(vsup_core) i(vsup_power) i(lcoil)
.endc
.end
"""


def trim_sources(code):
    lines = []
    for bit in range(4):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"vtrim{bit} trim{bit}_s 0 {level}")
        lines.append(f"rtrim{bit} trim{bit}_s trim{bit} 1k")
    return "\n".join(lines)


def trim_at_27c(folder, supply):
    """Production trim search, at 27 C whatever the corner."""
    header = [f".include {ngspice.signoff_file('SIGNOFF_HEADER')}"]
    netlists = [ngspice.signoff_file("SIGNOFF_NETLIST")]
    top = ngspice.project_root() / "spice" / "akeso.spice"
    tester = NgspiceTester(folder / "trim", header, netlists, top, supply, temp=27, tag="search")
    return Trimmer(tester).trim().code


def simulate(code, folder):
    deck = DECK.format(preamble=ngspice.preamble(), trim_sources=trim_sources(code),
                       load=LOAD_OHM, stop=SETTLE + MEASURED)
    ngspice.run(deck, folder, "track")
    return ngspice.read_table(folder / "track.dat", COLUMNS)


def figures(record, supply):
    time = record["time"]
    core_power = -supply * record["i(vsup_core)"]
    switcher_power = -supply * record["i(vsup_power)"]
    signals = [record["v(env)"], record["v(vout)"], record["v(lx)"], record["v(xdut.xcore.gp)"],
               record["v(xdut.xcore.gn)"], core_power, switcher_power]
    time, (envelope, vout, lx, pmos_gate, nmos_gate, core_power, switcher_power) = measure.window(
        time, signals, SETTLE, SETTLE + MEASURED)
    supplies = [core_power, switcher_power]
    return {
        "efficiency_pct": measure.efficiency_pct(time, vout, LOAD_OHM, supplies),
        "tracking_error_mv": measure.tracking_error_mv(time, envelope, vout),
        "switcher_share_pct": measure.switcher_share_pct(time, switcher_power, supplies),
        "fsw_mhz": measure.switching_frequency_mhz(time, pmos_gate, supply),
        "deadtime_min_ns": measure.deadtime_min_ns(time, pmos_gate, nmos_gate, supply),
        "overlap_ns": measure.overlap_ns(time, pmos_gate, nmos_gate, supply),
        "diode_pct": measure.diode_pct(time, lx, supply),
        "ripple_mv": measure.ripple_mv(time, envelope, vout),
    }


def main():
    folder = ngspice.run_folder()
    supply = ngspice.supply_volts()
    code = trim_at_27c(folder, supply)
    record = simulate(code, folder)
    results = figures(record, supply)
    results["code"] = code
    for name, value in results.items():
        print(f"{name} = {measure.finite(float(value), name):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, ngspice.SimulationError, TrimError) as error:
        print(f"track: {error}", file=sys.stderr)
        sys.exit(1)
