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
clean clone of commit 0cf8ec4. In every track, trim, sense and tout run the
sense cell is the netlist extracted from its layout, with its wiring
capacitance, and the other four cells are schematics with estimated wire
loads. The model is not built yet, so no figure comes from it. Rows that are
not met are listed in `signoff/pending`.

The waveforms of the tracking bench at tt in that run are below, drawn by
benches/plot_track.py (trim code 9). The switcher follows the slow part
of the envelope and the linear stage supplies the rest.

![VREF, VOUT, LX and coil current at tt](doc/track_tt.png)

The table below gives the specification's rows.

| Row                                  | Limit          | tt      | ss_hot  | ss_cold | ff_cold | Bench     |
|--------------------------------------|----------------|---------|---------|---------|---------|-----------|
| efficiency (%)                       | at least 60    | 85.2    | 87.0    | 86.8    | 82.5    | track     |
| tracking error (mV rms)              | at most 60     | 42.7    | 53.4    | 31.5    | 30.1    | track     |
| linear bandwidth (MHz)               | at least 8     | 15.7    | 9.4     | 15.0    | 27.9    | linear    |
| linear phase margin (deg)            | at least 50    | 72.4    | 74.6    | 75.2    | 70.1    | linear    |
| LS offset after trim (mV)            | 32 to 48       | 42.0    | 42.0    | 42.6    | 38.0    | trim      |
| same, 30 samples at tt               | 32 to 48       | 37.8 to 42.3 |         |         |         | trim      |
| bias start-up (us)                   | at most 5      | 0.95    | 1.15    | 1.03    | 0.79    | startup   |
| quiescent current (mA)               | at most 2.6    | 2.37    |         |         |         | quiescent |
| switcher share (%)                   | at least 70    | 92.3    | 85.7    | 87.2    | 92.5    | track     |
| model agreement (points)             | at most 3      | not built |         |         |         | model     |
| OFDM efficiency, stretch (%)         | at least 55    | not built |         |         |         | model     |

The design's own rows, listed in `signoff/akeso.toml`, are below. Overlap
counts the time with both arrays above 5 mA of channel current while LX lies
between the on-chip rails. Outside the rails the channel of the off array
conducts in reverse beside its body diode, which feeds the coil and is no
path from PVDD to PGND.

| Row                                  | Limit          | tt      | ss_hot  | ss_cold | ff_cold | Bench     |
|--------------------------------------|----------------|---------|---------|---------|---------|-----------|
| interlock overlap (ns)               | at most 0      | 0.00    | 0.00    | 0.00    | 0.00    | driver    |
| current at each release (mA)         | at most 5      | 0.54    | 0.25    | 0.45    | 2.01    | driver    |
| overlap while tracking (ns)          | at most 0      | 0.00    | 0.00    | 0.00    | 0.00    | track     |
| LX beyond the rails (V)              | at most 1.0    | 0.917   | 0.832   | 0.988   | 0.980   | track     |
| PMOS array gate-source (V)           | at most 5.5    | 4.945   | 4.467   | 4.455   | 5.381   | track     |
| NMOS array gate-source (V)           | at most 5.5    | 4.935   | 4.439   | 4.427   | 5.416   | track     |
| mode-change overlap (ns)             | at most 0      | 0.00    |         |         | 0.00    | modes     |
| mode-change recovery (us)            | at most 1      | 0.53    |         |         | 0.46    | modes     |
| threshold gap (mV)                   | at least 0     | 38.3    | 41.2    | 37.3    | 39.7    | sense     |
| same, 30 samples at tt               | at least 0     | 21.3 to 52.9 |         |         |         | sense     |
| hand-over overlap (ns)               | at most 0      | 0.00    | 0.00    | 0.00    | 0.00    | sense     |
| same, 30 samples at tt               | at most 0      | 0.00 in all |         |         |         | sense     |
| TOUT trip error (mV)                 | at most 0.5    | 0.44    | 0.44    | 0.41    | 0.38    | tout      |
| linear-only headroom (V)             | at least 3.98  | 3.999   | 3.998   | 3.999   | 3.999   | linear    |
| DAC drift (ppm/K)                    | at most 1000   | 58      | 99      | 99      | 28      | bias      |
| LX swing in test mode (uV)           | at most 100000 | 77      | 66      | 66      | 91      | trim      |
| arrays' supply in test mode (nA)     | at most 10000  | 9.3     | 98.0    | 98.0    | 6.4     | trim      |

The same run printed the figures below, which carry no row. The shortest dead
time is judged by channel current too, so it ends when the NMOS array starts
to conduct in reverse as LX falls below PGND, and it reads the switch node's
transition rather than the gap between the gate drives.

| Figure                                   | tt      | ss_hot  | ss_cold | ff_cold | Bench   |
|------------------------------------------|---------|---------|---------|---------|---------|
| average switching frequency (MHz)        | 10.5    | 5.0     | 8.0     | 17.5    | track   |
| output ripple, peak to peak (mV)         | 264     | 337     | 203     | 181     | track   |
| VDD ring, peak to peak (mV)              | 16      | 11      | 13      | 24      | track   |
| PVDD ring, peak to peak (mV)             | 286     | 254     | 257     | 278     | track   |
| body-diode share of time (%)             | 7.1     | 5.2     | 5.3     | 10.6    | track   |
| shortest dead time by current (ns)       | 0.13    | 0.12    | 0.18    | 0.18    | track   |
| trim code                                | 9       | 9       | 9       | 8       | track   |
| LS offset before trim, code 10 (mV)      | 46.7    | 46.9    | 46.9    | 47.2    | trim    |
| HS offset (mV)                           | 0.00    | 0.06    | 0.05    | -0.01   | trim    |
| LS hysteresis in test mode (mV)          | 18.2    | 22.2    | 15.0    | 13.7    | trim    |
| HS comparator delay (ns)                 | 15.3    | 17.9    | 13.8    | 13.5    | sense   |
| LS comparator delay (ns)                 | 9.2     | 11.2    | 8.2     | 8.1     | sense   |
| comparator and driver to the gates (ns)  | 18.5    | 21.7    | 16.9    | 16.2    | sense   |
| PMOS switch Ron (ohm)                    | 0.80    | 1.01    | 0.73    | 0.62    | driver  |
| NMOS switch Ron (ohm)                    | 0.47    | 0.59    | 0.42    | 0.38    | driver  |
| driver delay, worst edge (ns)            | 2.29    | 2.44    | 2.67    | 2.10    | driver  |
| linear-only bandwidth at 160 mA (MHz)    | 33.1    | 3.8     | 11.0    | 58.5    | linear  |
| on-chip PVDD peak in mode changes (V)    | 5.12    |         |         | 5.64    | modes   |

The LS offset before trim is read at the nominal code 10. In linear-only mode
at 160 mA the output PMOS works in triode, so the closed-loop bandwidth there
falls to 3.8 MHz at ss_hot. The bandwidth row reads the nine tracking points
of the linear bench, where the linear stage carries at most 30 mA. The on-chip
PVDD peaks above 5.5 V at ff_cold, but no gate oxide spans PVDD - PGND
(section 4). The rows rail_stress and mode_rail_stress read the largest
gate-source voltage of every driver and power device with its gate, source or
body on a net tied to PVDD or PGND through channels and resistors. The crossed
corners, the mismatch figures and the runs with a forced HS offset are in
doc/failures.rst, section 3, and the budgets that are missed in section 2.

Two faults are planted as patches in tests/faults/, each applied by the
sign-off to a copy of the project. The layout fault (a drain of the HS input
pair routed to the wrong side) is caught by LVS. The circuit fault in the
driver (the release detector's reference sink drawn short) raises the release
current to 9.3 mA at ff_cold, but its driver run aborts at tt, which counts as
no catch, so that item is open in `signoff/pending`. In the run named above
this abort made `signoff run signoff/akeso.toml` end in SIGNOFF FAIL before the
item was listed.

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
at 41.9, 42.7, 40.4 and 39.9 mV at tt, ss_hot, ss_cold and ff_cold (32 to
48 mV). On the sense bench at tt (`signoff sim signoff/akeso.toml sense
--corner tt --samples 0`, with and without `--schematic`) the extracted cell
is slower than its schematic (HS delay 15.3 against 10.8 ns, LS 9.2 against
5.4 ns), because the wiring adds about 2 pF, and its trip points move by under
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
| LX        | analog output | -0.7 to VDD + 0.7 V | switch node, to the coil                        |
| EN        | logic input   | 0 or VDD            | bias and linear stage on                        |
| SWEN      | logic input   | 0 or VDD            | switcher on, else both switches held off        |
| TRIM[3:0] | logic input   | 0 or VDD            | offset DAC code, 4 mV a step                    |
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

The high level of GN comes from a rail filtered from PVDD (500 ohm, 200 pF
to PGND) and the low level of GP from a rail filtered from PGND (330 ohm,
300 pF to PVDD). Each follows the mean of PVDD - PGND, not its ring, less
the drop of the gate charge and of a bleed in its resistor. The bleed is one
string of 150 uA at 5.5 V from the GN rail to the GP rail, on while EN is
high outside test mode, so the rails sit 75 and 50 mV inside PVDD - PGND
before the first edge after a pause. The last two stages of each gate driver work between one of
these rails and PVDD or PGND, so no gate-source voltage there reaches the
5.5 V allowed across the gate oxide at the top of the supply range. The PVDD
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
| `make check`      | the Python tests, the layout, then `signoff run` on signoff/sense.toml and signoff/akeso.toml |

`.ci/run` installs what the project uses and calls `make check`. The open
items are in `signoff/pending`, which CI prints.

## 6. Files

| Path                   | Contents                                                          |
|------------------------|-------------------------------------------------------------------|
| cells/                 | xschem leaf cells, netlisted into build/ by make                  |
| spice/akeso.spice      | top level with the estimated wire loads between blocks            |
| layout/                | Magic script of the sense cell (sense.tcl, with the DAC block in sense_dac.tcl) and its picture script |
| benches/               | ngspice decks, the command benches (track, trim, sense_trim, modes) and the crossed-corner configuration |
| akeso/                 | measurements, production trim routine and its ngspice testers     |
| tests/                 | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/               | sign-off configurations, the locked limits and the pending list   |
| doc/                   | design review table, design failure notes, crossed corners and the pictures |
