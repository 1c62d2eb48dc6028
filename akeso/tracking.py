# -----------------------------------------------------------------------------
# tracking.py  Whole-macro tracking transient and its figures
# -----------------------------------------------------------------------------

from . import measure, ngspice
from .ngspice_tester import NgspiceTester
from .trim import Trimmer

LOAD_OHM = 25.0
SETTLE = 1e-6
MEASURED = 2e-6
FREQUENCY = 1e6

# The inner device's id already counts all m copies of the array: with m=70 it
# equals the drain source's own current in an operating point.
PMOS_CURRENT = "@m.xdut.xcore.xpower.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]"
NMOS_CURRENT = "@m.xdut.xcore.xpower.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]"
# one HS input device of the VGN pair, for runs with a forced HS offset
HS_INPUT = "@m.xdut.xcore.xsense.xhm4.msky130_fd_pr__pfet_g5v0d10v5[delvto]"

COLUMNS = ["time", "v(env)", "v(vout)", "v(lx)", "v(xdut.xcore.gp)", "v(xdut.xcore.gn)",
           "v(vdd)", "v(vss)", "v(pvdd)", "v(pgnd)", "i(vsup_core)", "i(vsup_power)", "i(lcoil)",
           PMOS_CURRENT, NMOS_CURRENT]

DECK = """\
akeso-tracker tracking a 2.5 V +/- 1.5 V envelope into 25 ohm

{preamble}

* supplies through the bonds, one wire on VDD and VSS, two on PVDD and PGND
vsup_core   sup_core   0          {{vdd}}
rsup_core   sup_core   sup_core_r 20m
lsup_core   sup_core_r vdd        1n
rbond_vss   0          vss_r      20m
lbond_vss   vss_r      vss        1n
vsup_power  sup_power  0          {{vdd}}
rsup_power  sup_power  sup_power_r 10m
lsup_power  sup_power_r pvdd      0.5n
rbond_pgnd  0          pgnd_r     10m
lbond_pgnd  pgnd_r     pgnd       0.5n

* envelope through 50 ohm
venv env 0 sin(1.25 0.75 {frequency:g})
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
{alter}tran 0.1n {stop} 0 0.1n
wrdata track.dat {vectors}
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


def simulate(code, folder, hs_shift=0.0, frequency=FREQUENCY, stress=None, core=None):
    alter = f"alter {HS_INPUT} = {hs_shift:g}\n" if hs_shift else ""
    columns = list(COLUMNS)
    for reader in (stress, core):
        if reader:
            columns += [name for name in reader.columns() if name not in columns]
    deck = DECK.format(preamble=ngspice.preamble(), trim_sources=trim_sources(code),
                       load=LOAD_OHM, frequency=frequency, stop=SETTLE + MEASURED,
                       vectors=" ".join(columns[1:]), alter=alter)
    ngspice.run(deck, folder, "track")
    return ngspice.read_table(folder / "track.dat", columns)


def oxide_peaks(record, stress):
    """Each device's largest oxide voltage over the measured window."""
    names = stress.columns()
    time, signals = measure.window(record["time"], [record[name] for name in names],
                                   SETTLE, SETTLE + MEASURED)
    return stress.peaks_v(time, dict(zip(names, signals)))


def figures(record, supply):
    core_power = -supply * record["i(vsup_core)"]
    switcher_power = -supply * record["i(vsup_power)"]
    names = ["v(env)", "v(vout)", "v(lx)", "v(xdut.xcore.gp)", "v(xdut.xcore.gn)", "v(vdd)",
             "v(vss)", "v(pvdd)", "v(pgnd)", PMOS_CURRENT, NMOS_CURRENT]
    time, signals = measure.window(record["time"], [record[name] for name in names]
                                   + [core_power, switcher_power], SETTLE, SETTLE + MEASURED)
    (envelope, vout, lx, pmos_gate, nmos_gate, vdd, vss, pvdd, pgnd, pmos_current, nmos_current,
     core_power, switcher_power) = signals
    supplies = [core_power, switcher_power]
    return {
        "efficiency_pct": measure.efficiency_pct(time, vout, LOAD_OHM, supplies),
        "tracking_error_mv": measure.tracking_error_mv(time, envelope, vout),
        "switcher_share_pct": measure.switcher_share_pct(time, switcher_power, supplies),
        "fsw_mhz": measure.switching_frequency_mhz(time, pmos_current),
        "deadtime_min_ns": measure.deadtime_min_ns(time, pmos_current, nmos_current),
        "overlap_ns": measure.overlap_between_rails_ns(time, pmos_current, nmos_current, lx,
                                                       pvdd, pgnd),
        "overlap_any_ns": measure.overlap_ns(time, pmos_current, nmos_current),
        "diode_pct": measure.diode_pct(time, lx, supply),
        "ripple_mv": measure.ripple_mv(time, envelope, vout),
        "vdd_ring_mv": measure.ring_mv(time, vdd, vss),
        "pvdd_ring_mv": measure.ring_mv(time, pvdd, pgnd),
        "rail_peak_v": measure.largest_difference_v(time, pvdd, pgnd),
        "vdd_peak_v": measure.largest_difference_v(time, vdd, vss),
        "lx_excursion_v": measure.excursion_v(time, lx, supply, 0.0),
        "lx_excursion_chip_v": measure.excursion_v(time, lx, pvdd, pgnd),
        "pmos_vgs_max_v": measure.largest_difference_v(time, pvdd, pmos_gate),
        "nmos_vgs_max_v": measure.largest_difference_v(time, nmos_gate, pgnd),
    }
