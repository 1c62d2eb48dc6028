#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# modes.py  Mode changes of the whole modulator while tracking
# -----------------------------------------------------------------------------

import sys

import numpy as np

from akeso import measure, ngspice, oxide

LOAD_OHM = 25.0
CODE = 9          # trim result at tt, held fixed so that no trim search runs here
BAND = 0.25
STOP = 4.8e-6
FIT = (1.5e-6, 2.1e-6)

# change, end of its window, name
CHANGES = [
    (1.0e-6, 2.1e-6, "supply_ramp"),
    (2.4e-6, 3.0e-6, "swen_low"),
    (3.1e-6, 4.2e-6, "en_low"),
    (4.2e-6, STOP,   "test_high"),
]

# supply ramp with EN following it, and the restart after EN low
EN_RISES = [(0.0, 2.1e-6), (3.1e-6, 4.2e-6)]

PMOS_CURRENT = "@m.xdut.xcore.xpower.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]"
NMOS_CURRENT = "@m.xdut.xcore.xpower.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]"
MP_CURRENT   = "@m.xdut.xcore.xlinear.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]"
MN_CURRENT   = "@m.xdut.xcore.xlinear.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]"
COLUMNS = ["time", "v(vref)", "v(vout)", "v(lx)", "v(xdut.xcore.gp)", "v(xdut.xcore.gn)",
           "v(vdd)", "v(vss)", "v(pvdd)", "v(pgnd)", PMOS_CURRENT, NMOS_CURRENT,
           MP_CURRENT, MN_CURRENT]

DECK = """\
akeso-tracker mode changes while tracking a 2.5 V +/- 1.5 V, 1 MHz envelope

{preamble}

* Both supplies ramp from 0 in 1 us and EN and SWEN follow them.
vsup_core   sup_core    0 pwl(0 0 1u {{vdd}})
rsup_core   sup_core    sup_core_r  20m
lsup_core   sup_core_r  vdd         1n
rbond_vss   0           vss_r       20m
lbond_vss   vss_r       vss         1n
vsup_power  sup_power   0 pwl(0 0 1u {{vdd}})
rsup_power  sup_power   sup_power_r 10m
lsup_power  sup_power_r pvdd        0.5n
rbond_pgnd  0           pgnd_r      10m
lbond_pgnd  pgnd_r      pgnd        0.5n

* envelope through 50 ohm
venv env 0 sin(1.25 0.75 1meg)
renv env vref 50

* SWEN low 2.1 to 2.4 us around the envelope peak, EN low 3.0 to 3.1 us with
* about 100 mA in the coil, TEST high from 4.2 us
ven     en_s    0 pwl(0 0 1u {{vdd}} 3.0u {{vdd}} 3.002u 0 3.1u 0 3.102u {{vdd}})
ren     en_s    en   1k
vswen   swen_s  0 pwl(0 0 1u {{vdd}} 2.1u {{vdd}} 2.102u 0 2.4u 0 2.402u {{vdd}})
rswen   swen_s  swen 1k
vtest   test_s  0 pwl(0 0 4.2u 0 4.202u {{vdd}})
rtest   test_s  test 1k
rtsel   tsel    0    1k
ratest  atest   0    1k
{trim_sources}

* macro, coil and PA load
xdut vdd pvdd vss pgnd vref vout lx en swen trim3 trim2 trim1 trim0 test tsel atest tout akeso
lcoil  lx coil_r 4.7u
rcoil  coil_r vout 1
rload  vout 0 {load}
ctout  tout 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
tran 0.1n {stop} 0 0.1n
wrdata modes.dat {vectors}
.endc
.end
"""


def trim_sources(code):
    lines = []
    for bit in range(4):
        level = "pwl(0 0 1u {vdd})" if (code >> bit) & 1 else "0"
        lines.append(f"vtrim{bit} trim{bit}_s 0 {level}")
        lines.append(f"rtrim{bit} trim{bit}_s trim{bit} 1k")
    return "\n".join(lines)


def simulate(folder, stress, core):
    columns = list(COLUMNS)
    for reader in (stress, core):
        columns += [name for name in reader.columns() if name not in columns]
    deck = DECK.format(preamble=ngspice.preamble(), trim_sources=trim_sources(CODE),
                       load=LOAD_OHM, stop=STOP, vectors=" ".join(columns[1:]))
    ngspice.run(deck, folder, "modes")
    return ngspice.read_table(folder / "modes.dat", columns)


def figures(record, supply):
    time = record["time"]
    vref, vout, lx = record["v(vref)"], record["v(vout)"], record["v(lx)"]
    pvdd, pgnd = record["v(pvdd)"], record["v(pgnd)"]
    pmos_current, nmos_current = record[PMOS_CURRENT], record[NMOS_CURRENT]
    results = {
        "overlap_ns": measure.overlap_between_rails_ns(time, pmos_current, nmos_current, lx,
                                                       pvdd, pgnd),
        "overlap_any_ns": measure.overlap_ns(time, pmos_current, nmos_current),
        "pvdd_peak_v": measure.largest_difference_v(time, pvdd, pgnd),
        "vdd_peak_v": measure.largest_difference_v(time, record["v(vdd)"], record["v(vss)"]),
        "lx_excursion_v": measure.excursion_v(time, lx, supply, 0.0),
        "pmos_vgs_max_v": measure.largest_difference_v(time, pvdd, record["v(xdut.xcore.gp)"]),
        "nmos_vgs_max_v": measure.largest_difference_v(time, record["v(xdut.xcore.gn)"], pgnd),
        "en_shoot_ma": measure.through_current_ma(time, record[MP_CURRENT], record[MN_CURRENT],
                                                  EN_RISES),
    }

    # Delay and gain from a quiet stretch after the ramp, then the error over
    # the whole run. A fit over the whole run would absorb the disturbances.
    fit_time, (vref_part, vout_part) = measure.window(time, [vref, vout], *FIT)
    delay, gain, _ = measure.best_fit(fit_time, vref_part, vout_part, 50e-9, 0.1e-9)
    error = vout - gain * np.interp(time - delay, time, vref)
    results["fit_delay_ns"] = 1e9 * delay
    results["fit_gain"] = gain

    recoveries = []
    for change, end, name in CHANGES:
        value = measure.recovery_us(time, error, BAND, change, end)
        results[f"{name}_recovery_us"] = value
        recoveries.append(value)
    results["recovery_us"] = max(recoveries)
    return results


def main():
    folder = ngspice.run_folder()
    supply = ngspice.supply_volts()
    stress = oxide.of_this_run()
    core = oxide.core_of_this_run()
    record = simulate(folder, stress, core)
    results = figures(record, supply)

    peaks = stress.peaks_v(record["time"], record)
    stress.write(folder / "oxide.csv", peaks)
    results["oxide_peak_v"] = max(peaks.values())
    core_peaks = core.peaks_v(record["time"], record)
    core.write(folder / "core_oxide.csv", core_peaks)
    results["core_oxide_peak_v"] = max(core_peaks.values())
    for name, value in results.items():
        print(f"{name} = {measure.finite(float(value), name):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, ngspice.SimulationError, oxide.NetlistError) as error:
        print(f"modes: {error}", file=sys.stderr)
        sys.exit(1)
