# akeso-tracker

akeso-tracker is a hybrid envelope-tracking supply modulator for the power
amplifier of a handset transmitter, built as a hard macro on SKY130 with the
5 V g5v0d10v5 devices (4.5 to 5.5 V, -40 to 85 C). A class-AB linear amplifier
at gain 2 sets the PA supply VOUT from the envelope reference VREF, and a
synchronous buck stage delivers most of the load current through an external
4.7 uH coil. Two comparators read the gates of the linear stage's class-AB
output devices and switch the buck stage. The low-side comparator carries a
trimmed positive offset, set by a DAC current through a resistor, which keeps
the two switch drives apart at every corner without a dead-time line. A gate
interlock in the driver backs it up.

## 1. Block diagram

The macro contains five leaf cells, each one xschem schematic. The comparator
pair with its DAC (the sense cell) is also drawn in Magic, and every bench
that uses it simulates the netlist extracted from that layout.

```
                  TRIM[3:0] TEST TSEL ATEST          EN  SWEN
                          |     |    |                |    |
 VREF --> [linear] --VGP,VGN,VGPQ,VGNQ--> [sense] --HS,LS pairs--> [driver] --GP,GN--> [power] --> LX
              |  ^                           |  ^  TOUT                ^   |  DAMP          |   |
              |  |                           |  +--- IB_DAC            |   +----------------+  coil
              |  +-------- VOUT <------------------------------------------------------------+--+
              |             |                |                         |
              +--------- 25 ohm PA      [bias] --- IB_LIN, IB_SENSE ---+--- BGOOD
```

| Cell   | Contents                                                                      |
|--------|-------------------------------------------------------------------------------|
| bias   | weak-inversion beta multiplier with start-up, Vgs/R leg for a flat DAC reference, BGOOD |
| linear | folded-cascode first stage, class-AB control, MP and MN output devices, gain-2 divider, VGPQ and VGNQ replicas |
| sense  | two comparators on S = (VGP - VGPQ) + (VGN - VGNQ), 4-bit offset DAC, test path and TOUT |
| driver | level restorers, EN, SWEN, BGOOD and TEST gating, interlock with release detectors on PVDD and PGND, tapered gate drivers, filtered gate-drive rails, crossing rails, VDD decoupling |
| power  | PMOS and NMOS switch arrays, switched damper from LX to VOUT, PVDD decoupling |

## 2. Results

The figures below come from one whole run of `make check` by `.ci/run` on a
clean clone of commit b2233f8, with an empty HOME, alone on 8 cores. In every
bench that holds the comparator pair (track, trim, sense, tout, linear,
quiescent, bias, modes and model) the sense cell is the netlist extracted from
its layout, with its wiring capacitance, and the other four cells are
schematics with estimated wire loads. The model's figures come from the model
bench in the same run, which feeds the model with block simulations at the
corner. The datasheet, doc/datasheet.rst, gives the same figures as minimum,
typical and maximum, with the typical curves, the trim procedure and the
application notes.

The waveforms of the tracking bench at tt in that run are below, drawn by
benches/plot_track.py (trim code 10). The switcher follows the slow part
of the envelope and the linear stage supplies the rest.

![VREF, VOUT, LX and coil current at tt](doc/track_tt.png)

The table below gives the specification's rows. The OFDM row is a stretch
row on the model, and gates nothing. The quiescent row holds VREF at 1.25 V
with no load. The quiescent current rises with VREF and exceeds 2.6 mA at
VREF 2.0 V (2.66 mA at tt, from a copy of the quiescent bench with VREF at
2.0 V on commit b2233f8, sense cell extracted).

| Row                                  | Limit          | tt      | ss_hot  | ss_cold | ff_cold | Bench     |
|--------------------------------------|----------------|---------|---------|---------|---------|-----------|
| efficiency (%)                       | at least 60    | 85.4    | 86.9    | 86.8    | 82.7    | track     |
| tracking error (mV rms)              | at most 60     | 43.3    | 53.4    | 31.6    | 30.7    | track     |
| linear bandwidth (MHz)               | at least 8     | 15.7    | 9.4     | 15.0    | 27.9    | linear    |
| linear phase margin (deg)            | at least 50    | 72.4    | 74.6    | 75.2    | 70.1    | linear    |
| LS offset after trim (mV)            | 32 to 48       | 40.4    | 40.3    | 40.9    | 41.1    | trim      |
| same, 30 samples at tt               | 32 to 48       | 38.1 to 42.0 |         |         |         | trim      |
| bias start-up (us)                   | at most 5      | 0.95    | 1.15    | 1.03    | 0.79    | startup   |
| quiescent current, VREF 1.25 V (mA)  | at most 2.6    | 2.53    |         |         |         | quiescent |
| switcher share (%)                   | at least 70    | 92.2    | 85.6    | 87.1    | 92.2    | track     |
| model agreement (points)             | at most 3      | 1.04    |         |         |         | model     |
| OFDM efficiency, stretch (%)         | at least 55    | 73.4    |         |         |         | model     |

The design's own rows, listed in `signoff/akeso.toml`, are below. Overlap
counts the time with both arrays above 5 mA of channel current while LX lies
between the on-chip rails. Outside the rails the channel of the off array
conducts in reverse beside its body diode, which feeds the coil and is no
path from PVDD to PGND. The PVDD-domain gate-oxide rows read the largest
gate-source voltage of every driver and power device whose gate, source or
body sits on a net tied to PVDD or PGND through channels and resistors. The
VDD-domain rows read the largest gate-source voltage, and gate-body voltage
where the body is not the source, of every other device on a net tied to VDD
or VSS. Both VDD-domain rows are missed and listed in `signoff/pending`, as
told below the tables.

| Row                                  | Limit          | tt      | ss_hot  | ss_cold | ff_cold | Bench     |
|--------------------------------------|----------------|---------|---------|---------|---------|-----------|
| interlock overlap (ns)               | at most 0      | 0.00    | 0.00    | 0.00    | 0.00    | driver    |
| current at each release (mA)         | at most 5      | 0.36    | 0.16    | 0.30    | 0.96    | release   |
| overlap while tracking (ns)          | at most 0      | 0.00    | 0.00    | 0.00    | 0.00    | track     |
| LX beyond the rails (V)              | at most 1.0    | 0.916   | 0.830   | 0.986   | 0.981   | track     |
| PMOS array gate-source (V)           | at most 5.5    | 4.958   | 4.472   | 4.472   | 5.403   | track     |
| NMOS array gate-source (V)           | at most 5.5    | 4.911   | 4.408   | 4.410   | 5.405   | track     |
| mode-change overlap (ns)             | at most 0      | 0.00    |         |         | 0.00    | modes     |
| mode-change recovery (us)            | at most 1      | 0.53    |         |         | 0.46    | modes     |
| threshold gap (mV)                   | at least 0     | 32.8    | 35.6    | 32.2    | 31.2    | sense     |
| same, 30 samples at tt               | at least 0     | 18.9 to 49.7 |         |         |         | sense     |
| hand-over overlap (ns)               | at most 0      | 0.00    | 0.00    | 0.00    | 0.00    | sense     |
| same, 30 samples at tt               | at most 0      | 0.00 to 0.00 |         |         |         | sense     |
| TOUT trip error (mV)                 | at most 0.5    | 0.43    | 0.44    | 0.40    | 0.36    | tout      |
| linear-only headroom (V)             | at least 3.98  | 3.999   | 3.998   | 3.999   | 3.999   | linear    |
| DAC drift (ppm/K)                    | at most 1000   | 76      | 109     | 109     | 28      | bias      |
| DAC step, lowest (mV a code)         | at least 3.6   | 3.97    | 4.02    | 4.02    | 3.98    | trim      |
| DAC step, highest (mV a code)        | at most 4.4    | 4.00    | 4.08    | 4.08    | 4.05    | trim      |
| LX swing in test mode (uV)           | at most 100000 | 77      | 66      | 66      | 91      | trim      |
| arrays' supply in test mode (nA)     | at most 10000  | 1.2     | 0.5     | 0.5     | 4.4     | trim      |
| PMOS array on-resistance (ohm)       | at most 1.2    | 0.812   | 1.027   | 0.743   | 0.626   | switches  |
| NMOS array on-resistance (ohm)       | at most 0.75   | 0.474   | 0.599   | 0.420   | 0.378   | switches  |
| slowest gate edge (ns)               | at most 3      | 1.13    | 1.36    | 1.05    | 0.91    | switches  |
| gate oxide, PVDD domain (V)          | at most 5.5    | 4.979   | 4.496   | 4.498   | 5.472   | track     |
| same, in mode changes (V)            | at most 5.5    | 5.000   |         |         | 5.500   | modes     |
| gate oxide, VDD domain (V)           | at most 5.5    | 5.093   | 4.583   | 4.594   | 5.600   | track     |
| same, in mode changes (V)            | at most 5.5    | 36.09   |         |         | 20.59   | modes     |

The DAC step rows read the LS offset in test mode at 27 C on the trim bench,
over the full scale (code 15 less code 0, over 15) and for each TRIM bit alone
from code 0, and take the lowest and highest of the five. They hold at tt
only, because the specification gives the step as a typical value and the
trim search takes up its spread at the other corners, where it is printed.
The DAC drift row reads the voltage across the sense cell's own R_os at code
13, fed by its own DAC units, in the extracted cell, over -40 to 85 C.

The same run printed the figures below, which carry no row. The switching
frequency counts a PMOS-array turn-on only after the array has been off for
2 ns, so the ring of its channel current at a hard turn-off is no cycle. The
shortest dead time is judged by channel current too, so it ends when the
NMOS array starts to conduct in reverse as LX falls below PGND, and it reads
the switch node's transition rather than the gap between the gate drives.

| Figure                                   | tt      | ss_hot  | ss_cold | ff_cold | Bench   |
|------------------------------------------|---------|---------|---------|---------|---------|
| average switching frequency (MHz)        | 7.5     | 5.0     | 6.0     | 12.0    | track   |
| output ripple, peak to peak (mV)         | 268     | 336     | 203     | 180     | track   |
| VDD ring, peak to peak (mV)              | 9       | 7       | 7       | 12      | track   |
| PVDD ring, peak to peak (mV)             | 284     | 243     | 247     | 284     | track   |
| body-diode share of time (%)             | 7.3     | 5.5     | 5.5     | 11.6    | track   |
| shortest dead time by current (ns)       | 0.13    | 0.11    | 0.18    | 0.18    | track   |
| trim code                                | 10      | 10      | 10      | 10      | track   |
| LS offset before trim, code 10 (mV)      | 40.4    | 40.5    | 40.5    | 40.9    | trim    |
| LS offset at code 0 (mV)                 | 0.40    | 0.28    | 0.28    | 0.40    | trim    |
| DAC step over the full scale (mV a code) | 4.00    | 4.02    | 4.02    | 4.05    | trim    |
| HS offset (mV)                           | 0.00    | 0.06    | 0.05    | -0.00   | trim    |
| LS hysteresis in test mode (mV)          | 18.2    | 22.2    | 14.9    | 13.7    | trim    |
| HS comparator delay (ns)                 | 10.8    | 13.5    | 10.3    | 8.0     | sense   |
| LS comparator delay (ns)                 | 7.4     | 9.5     | 6.9     | 5.3     | sense   |
| comparator and driver to the gates (ns)  | 13.9    | 17.2    | 13.3    | 10.6    | sense   |
| LX capacitance, both arrays off (pF)     | 5.58    | 5.67    | 5.64    | 5.50    | switches |
| drive energy per cycle (nJ)              | 0.424   | 0.347   | 0.316   | 0.499   | switches |
| on-chip PVDD - PGND peak while tracking (V) | 5.142   | 4.628   | 4.628   | 5.642   | track   |
| driver delay, worst edge (ns)            | 2.30    | 2.47    | 2.69    | 2.11    | driver  |
| linear-only bandwidth at 160 mA (MHz)    | 33.1    | 3.8     | 11.0    | 58.5    | linear  |
| on-chip PVDD peak in mode changes (V)    | 5.12    |         |         | 5.64    | modes   |
| on-chip VDD - VSS peak while tracking (V) | 5.004   | 4.504   | 4.503   | 5.506   | track   |
| on-chip VDD - VSS peak in mode changes (V) | 5.095   |         |         | 5.709   | modes   |

The LS offset before trim is read at the nominal code 10, and the trim bench
reads it and the offset at code 0 at 27 C on the corner's process and supply.
In linear-only mode at 160 mA the output PMOS works in triode, so the
closed-loop bandwidth there falls to 3.8 MHz at ss_hot. The bandwidth row
reads the nine tracking points of the linear bench, where the linear stage
carries at most 30 mA. The on-chip PVDD - PGND peaks at 5.64 V at ff_cold,
but no gate oxide spans it: the last two stages of each gate driver work
between a filtered gate-drive rail and PVDD or PGND, the gates driven across
the domains swing between crossing rails 0.15 to 0.4 V inside VDD and VSS,
and the PVDD decoupling is MIM capacitance.

The VDD domain has no such rail yet. While tracking at ff_cold (5.5 V
supply, -40 C) the on-chip VDD - VSS peaks at 5.506 V, and the worst oxide
reads 5.600 V on the sense cell's TOUT-select gate, whose series node floats
0.10 V below VSS with TEST low. Over the mode changes the inner nodes of the
bias cell's long pull-up stacks, which have no DC path while EN is low, swing
to -35.7 V at tt and -19.3 V at ff_cold in the simulation at the EN rise, and
the linear stage's restart after EN rings VDD - VSS to 5.709 V at ff_cold.
The kit's MOS models run in ngspice with junctions that never break down and
with quasi-static channel charge, and an inner node of a long-channel stack
with no DC path then swings tens of volts at an enable edge, which silicon
does not. The swing is therefore not taken as physical, and the row stays
open until the stacks are segmented as drawn in the repairs below. Three
recorded attempts did not meet the rows (doc/failures.rst, section 1.3).

The repairs are drawn but not yet in the build: a filtered core rail in each
cell with pin receivers on it, the long stacks as L 2 segments, MP and MN held
off until the linear stage's cascode bias is up, MIM in place of the MOS
decoupling, the reordered TOUT-select stacks and the redrawn sense cell with
mirrored halves and interleaved loads. Each cell was run beside the unchanged
others, and its own devices then stayed under 5.5 V while tracking at
ff_cold. Together they grow the macro from 519 to about 740 devices, and the
whole sign-off run of the merged circuits did not finish within the benches'
time-outs on a loaded machine, so they are kept in the history (the merge of
commit 0a372d4 and the branches of each cell) for the next landing and not in
the netlists that this run builds.

The crossed corners, the mismatch figures and the runs with a forced HS
offset are in doc/failures.rst, section 3, and the budgets that are missed in
section 2.

### 2.1 Model

akeso/model.py models the hysteretic loop in the time domain, after the
behavioural model of the dissertation on wideband envelope tracking and
hybrid EER power amplifiers for WLAN 802.11g OFDM signals (Chapter 4), and
takes each loss term on the waveform after Kwak, "High efficiency wideband
envelope tracking power amplifier for next-generation wireless
communications" (Chapter 2, eqs. 2.2 to 2.6, and Chapter 4, eqs. 4.2 and
4.3). The model bench measures its parameters at the corner: each array's
on-resistance, LX capacitance, drive energy, body diode and gate edge (the
switches deck), the four trip levels on S and the four delays to the arrays'
channel currents after the production trim (sense, bias and driver cells with
the arrays), the linear stage's sense curve at VOUT 1, 2.5 and 4 V,
bandwidth, output impedance at seven stage currents, lag and `.noise`
(linear cell), and the quiescent current. It then runs the whole macro's
tracking transient and prints both. The model counts its switching frequency
over 10 us, while the transistor run counts over its 2 us window, so the
latter moves in 0.5 MHz steps. A loss term for the switcher's rest power with
SWEN high is in the model, but the model bench does not measure that power
apart from the quiescent current yet, so it reads zero. At tt in the run
above:

| Figure at tt                          | Model   | Transistors |
|---------------------------------------|---------|-------------|
| efficiency (%)                        | 84.41   | 85.44       |
| average switching frequency (MHz)     | 7.3     | 7.5         |
| tracking error (mV rms)               | 41.2    | 43.3        |
| output ripple, peak to peak (mV)      | 272     | 268         |
| switcher share (%)                    | 92.1    | 92.2        |
| body-diode share of time (%)          | 6.86    | 7.35        |

The model's tracking error holds 123 uV rms of the linear stage's output noise
from `.noise` (10 kHz to 20 MHz), added in quadrature as an estimate, since
ngspice has no periodic noise analysis and its devices are silent in
transient. On the synthesised OFDM envelope of 7.7 dB peak-to-average power
ratio (akeso/envelope.py: 52 of 64 subcarriers at 312.5 kHz, 16-QAM, five 4 us
symbols, seed 1, mapped to VOUT of 1 to 4 V) the model gives 73.4 % efficiency
and 85 mV of tracking error. Against envelope frequency it gives 84.3 % and
43 mV at 1 MHz, 79.7 % and 26 mV at 2 MHz, 76.1 % and 62 mV at 5 MHz, 74.8 %
and 180 mV at 10 MHz, and 73.4 % and 443 mV at 20 MHz. The linear stage would
need about 67 MHz of closed-loop bandwidth to hold 60 mV at 20 MHz in the
model, against its 15.4 MHz at idle now. These records gate nothing.

### 2.2 Planted faults and the release

Five faults are planted as patches in tests/faults/, each applied by the
sign-off to a copy of the project. In the whole run named above all five were
caught: the layout fault by LVS, the three faults on the switches bench at
every corner (pmos_ron 6.9 to 12.9 ohm, gate_edge 8.8 to 14.1 and 10.5 to 17.6
ns), and the release-detector fault on the release bench at ff_cold
(6.14 mA, with 0.71 to 2.59 mA at the other corners). The layout fault (a
drain of the HS input pair routed to the wrong side) is caught by LVS in
signoff/sense.toml. In the driver, the release detector's reference sink
drawn at L 2 in place of L 20 fails interlock_release, and the last stages of
the gate chains drawn with one finger's width in place of the whole (the GP
pull-down, and the GN pull-up) fail gate_edge. The PMOS array drawn with 7
units in place of 70 fails pmos_ron and moves the on-resistance that the
model reads.

In that run `.ci/run` exited 0 after 1520 s, of which the spec check of
signoff/akeso.toml took 1337 s and its faults check 90 s. `signoff run
signoff/sense.toml` ended in SIGNOFF PASS, and `signoff run
signoff/akeso.toml` met 35 of its 37 spec items and passed its faults check,
and ended in SIGNOFF OPEN: the two missed items are the VDD-domain oxide
rows, both listed in `signoff/pending`. The run noted that one operating
point of the linear bench (the linear-only point at VREF 0.5 V, at ss_hot)
converged only by ngspice's transient fallback. The same class of point, a
stack node that only leakage defines, is described in doc/failures.rst,
section 1.1.

No release run was made on this commit. While the two VDD-domain oxide rows
stay open, `signoff run signoff/akeso.toml --release` cannot pass, so the
specification is not released.

The macro has no clocked logic. The gating of EN, SWEN, BGOOD and TEST is
static CMOS, so no logic bench, reset test or digital flow applies.

## 3. Drawn comparator pair

The sense cell is drawn by layout/sense.tcl, which places the kit's devices
through Magic's sky130 generators and routes them by hand in the script. Both
input pairs of each comparator are common-centroid rows with dummies at their
ends, the HS and LS halves are mirror images, and each comparator has its own
substrate ring. The DAC's unit sources and sinks sit in two 7 by 7
common-centroid arrays with a ring of dummies, R_os has a dummy strip on
each side, and the 5 V marker covers the whole cell. Nets that run between
rows rise to metal4 spines, and the spines of the comparator outputs and of
the TOUT path keep three grid steps (4.8 um) from the comparator inputs.

The layout below is drawn from the built GDS by layout/plot_sense.py.

![Layout of the sense cell](doc/sense_layout.png)

The cell measures 38,362 um2 (sense.area_um2), about 125 by 310 um. In the
same run `signoff run signoff/sense.toml` ended in SIGNOFF PASS: DRC clean in
KLayout's deck and in Magic's full rules, an LVS match, the planted layout
fault caught, and the low-side offset after trim on the extracted cell alone
at 40.4, 41.7, 39.5 and 38.2 mV at tt, ss_hot, ss_cold and ff_cold (32 to
48 mV). On the sense bench at tt (`signoff sim signoff/akeso.toml sense
--corner tt --samples 0`, with and without `--schematic`), before that bench
took the linear stage's own common mode, the extracted cell was slower than
its schematic (HS delay 15.3 against 10.8 ns, LS 9.2 against 5.4 ns),
because the wiring adds about 2 pF, and its trip points moved by under
0.7 mV.

## 4. Pins

The macro has the pins below. Logic inputs are CMOS levels referred to VDD.

| Pin       | Type          | Range               | Function                                        |
|-----------|---------------|---------------------|-------------------------------------------------|
| VDD       | supply        | 4.5 to 5.5 V        | bias, linear stage, comparators, driver logic   |
| PVDD      | supply        | equal to VDD        | switch arrays, last driver stages, decoupling   |
| PGND      | ground        | 0 V                 | return of the arrays and the last driver stages |
| VSS       | ground        | 0 V                 | analog ground and substrate                     |
| VREF      | analog input  | 0.5 to 2.0 V        | envelope reference, 1.25 V plus or minus 0.75 V |
| VOUT      | analog output | 1.0 to 4.0 V        | PA supply, linear-stage output, coil return     |
| LX        | analog output | -1.0 to VDD + 0.7 V | switch node, to the coil                        |
| EN        | logic input   | 0 or VDD            | bias and linear stage on                        |
| SWEN      | logic input   | 0 or VDD            | switcher on, else both switches held off        |
| TRIM[3:0] | logic input   | 0 or VDD            | offset DAC code, 4.0 mV a step at tt            |
| TEST      | logic input   | 0 or VDD            | test mode, both switches held off               |
| TSEL      | logic input   | 0 or VDD            | comparator shown on TOUT in test mode, 0 = LS   |
| ATEST     | analog input  | 0 to 2.0 V          | trim ramp, against VREF, in test mode           |
| TOUT      | logic output  | 0 or VDD            | selected comparator in test mode                |

PVDD and PGND carry the switched current: the arrays, the last two stages of
each gate driver and the damped decoupling between them (1.25 nF, with 1.0
ohm in series with 1 nF of it). VDD and VSS feed the bias, the linear stage,
the comparators and the driver logic, with 120 pF of their own (3 ohm in
series with 100 pF of it), so the comparators' references and the gain-2
divider do not ride on the arrays' edges. PVDD is tied to VDD and PGND to VSS
on the board. Each bench that switches the arrays models every bond as 20
milliohm and 1 nH a wire, with two wires on PVDD and on PGND and one on VDD
and on VSS.

The high level of GN comes from a rail filtered from PVDD (500 ohm, 200 pF to
PGND) and the low level of GP from a rail filtered from PGND (330 ohm, 300 pF
to PVDD). Each follows the mean of PVDD - PGND, not its ring, less the drop of
the gate charge and of a bleed in its resistor. The bleed is one string of 150
uA at 5.5 V from the GN rail to the GP rail, on while EN is high outside test
mode, so the rails sit 75 and 50 mV inside PVDD - PGND before the first edge
after a pause. The last two stages of each gate driver work between one of
these rails and PVDD or PGND, so no gate-source voltage there reaches the 5.5
V allowed across the gate oxide at the top of the supply range. The PVDD
decoupling is MIM capacitance, which has no gate oxide.

Every gate that the VDD domain drives in the PVDD domain, or the reverse,
swings between two crossing rails, each cut from VDD or VSS by 2.5 kohm. A
bleed between them holds them 0.15 V inside VDD and VSS while EN is high and
0.4 V inside while the switcher runs, which covers the 0.1 V that PVDD and
PGND bounce against VDD and VSS. The enable gate, the detectors' output
inverters, the damper buffer and the first stage of each gate chain work
between these rails.

The interlock compares GP with a replica of the PMOS
array on PVDD and GN with a replica of the NMOS array on PGND, and releases a
turn-on only when the other array carries under 5 mA.

## 5. Building and checking

The project needs the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, xschem,
Magic, netgen, KLayout, Python 3 with numpy, and `signoff`, the project's
sign-off command. Only a verdict whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is on the pending list.

The make targets are listed below.

| Command           | What it does                                                                 |
|-------------------|------------------------------------------------------------------------------|
| `make run`        | the whole modulator at typical: trim search, 3 us of tracking, its figures, and a plot of VREF, VOUT, LX and the coil current in build/run/track.png |
| `make layout`     | the sense cell's GDS in build/sense.gds, from layout/sense.tcl              |
| `make layout-png` | doc/sense_layout.png, drawn from that GDS by layout/plot_sense.py            |
| `make crossings`  | the block benches at the crossed corners and the track bench with a forced HS offset, outside CI (doc/failures.rst, section 3) |
| `make sweep-code`, `sweep-supply`, `sweep-frequency`, `loop-gain`, `offset-samples` | the datasheet's sweeps outside CI, each writing its table under doc/data with the command that made it |
| `make model-record` | the model bench at 4.5, 5.0 and 5.5 V and the model against envelope frequency, as tables under doc/data |
| `make datasheet-plots` | the datasheet's curves from those tables, by doc/plot_datasheet.py |
| `make area-estimate` | the macro's area estimate from the netlists' device sizes, by doc/area_estimate.py |
| `make check`      | the Python tests, the layout, then `signoff run` on signoff/sense.toml and signoff/akeso.toml |

`.ci/run` installs what the project uses and calls `make check`. The open
items are in `signoff/pending`, which CI prints.

## 6. Files

| Path                   | Contents                                                          |
|------------------------|-------------------------------------------------------------------|
| cells/                 | xschem leaf cells, netlisted into build/ by make                  |
| spice/akeso.spice      | top level with the estimated wire loads between blocks            |
| layout/                | Magic script of the sense cell (sense.tcl, with the DAC block in sense_dac.tcl) and its picture script |
| benches/               | ngspice decks, the command benches (track, trim, sense_trim, modes, model) and the crossed-corner and sweep configurations |
| akeso/                 | measurements, production trim routine and its ngspice testers, the model of errors and losses (model.py), its block simulations (blocks.py), the OFDM envelope and the gate-oxide reader |
| tests/                 | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/               | sign-off configurations, the locked limits and the pending list   |
| doc/                   | the datasheet, design review table, design failure notes, crossed corners, the curves and their tables and scripts |
