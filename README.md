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

The macro contains five leaf cells, each one xschem schematic.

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
| driver | level restorers, EN, SWEN, BGOOD and TEST gating, interlock with release detectors on PVDD and PGND, tapered gate drivers, filtered gate-drive rails, VDD decoupling |
| power  | PMOS and NMOS switch arrays, switched damper from LX to VOUT, PVDD decoupling |

## 2. Results

Every figure below comes from a schematic simulation. None comes from an
extracted layout or from the model yet. Rows that are not met are listed in
`signoff/pending` with their best figure.

The waveforms of the tracking bench at tt are below (`make run`, which writes
the plot with benches/plot_track.py; schematic, trim code 9). The switcher
follows the slow part of the envelope and the linear stage supplies the rest.

![VREF, VOUT, LX and coil current at tt](doc/track_tt.png)

The specification's rows, from the schematic in one whole `signoff run
signoff/akeso.toml` (the `make check` of CI), are below. The efficiency row
asks for extracted comparators. Until the comparator pair is drawn it is judged
on the schematic, and that condition stays open in `signoff/pending`.

| Row                          | Limit          | tt    | ss_hot | ss_cold | ff_cold | Bench     |
|------------------------------|----------------|-------|--------|---------|---------|-----------|
| efficiency (%)               | at least 60    | 86.3  | 86.7   | 87.9    | 83.1    | track     |
| tracking error (mV rms)      | at most 60     | 45.1  | 51.4   | 33.3    | 35.8    | track     |
| linear bandwidth (MHz)       | at least 8     | 15.9  | 9.5    | 15.2    | 28.2    | linear    |
| linear phase margin (deg)    | at least 50    | 72.6  | 74.7   | 75.3    | 70.3    | linear    |
| LS offset after trim (mV)    | 32 to 48       | 42.3  | 37.6   | 41.1    | 38.3    | trim      |
| same, 30 mismatch samples    | 32 to 48       | 38.0 to 42.2 | |        |         | trim      |
| bias start-up (us)           | at most 5      | 0.95  | 1.15   | 1.03    | 0.79    | startup   |
| quiescent current (mA)       | at most 2.6    | 2.22  |        |         |         | quiescent |
| switcher share (%)           | at least 70    | 91.4  | 85.6   | 88.5    | 90.8    | track     |
| model agreement (points)     | at most 3      | not built |    |         |         | model     |
| OFDM efficiency, stretch (%) | at least 55    | not built |    |         |         | model     |

The same run printed the figures below, which carry no row of the
specification. The offset before trim is the LS offset at the nominal code 10.

| Figure                          | tt    | ss_hot | ss_cold | ff_cold | Bench  |
|---------------------------------|-------|--------|---------|---------|--------|
| average switching frequency (MHz) | 19.0 | 8.5   | 14.0    | 28.0    | track  |
| shortest dead time (ns)         | 1.24  | 1.67   | 1.27    | 0.93    | track  |
| body-diode share of time (%)    | 7.3   | 4.5    | 5.6     | 11.3    | track  |
| output ripple, peak to peak (mV)| 380   | 378    | 307     | 464     | track  |
| trim code                       | 9     | 8      | 8       | 8       | track  |
| LS offset before trim (mV)      | 46.9  | 47.3   | 47.3    | 47.2    | trim   |
| HS offset (mV)                  | -1.8  | -2.2   | -25.6   | -2.2    | trim   |
| LS hysteresis in test mode (mV) | 17.1  | 20.7   | 19.9    | 13.2    | trim   |
| PMOS / NMOS switch Ron (ohm)    | 0.80 / 0.47 | 1.01 / 0.59 | 0.73 / 0.42 | 0.62 / 0.38 | driver |
| driver delay, worst edge (ns)   | 2.29  | 2.44   | 2.47    | 2.12    | driver |
| linear-only bandwidth at 160 mA (MHz) | 33.3 | 3.8 | 11.1   | 58.9    | linear |

The design's own rows (interlock, no overlap while tracking, linear-only
headroom, DAC drift, an idle switcher in test mode, and the order of the two
comparators' thresholds) are listed in `signoff/akeso.toml` and met at every
corner in that run. In linear-only mode at 160 mA the output PMOS works in
triode, so the closed-loop bandwidth there falls to 3.8 MHz at ss_hot. The
bandwidth row reads the nine tracking points of the linear bench, where the
linear stage carries at most 30 mA.

## 3. Pins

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
the drop of the gate charge and of a small bleed (75 uA and 160 uA at tt, on only
while the switcher is enabled) in its resistor, so the gate-source voltage of
either array stays under the 5.5 V allowed across the gate oxide at the top
of the supply range. The interlock compares GP with a replica of the PMOS
array on PVDD and GN with a replica of the NMOS array on PGND, and releases a
turn-on only when the other array carries under 5 mA.

## 4. Building and checking

The project needs the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, xschem,
Python 3 with numpy, and `signoff`, the project's sign-off command. Only a
verdict whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failing item is on the pending list.

On a fresh machine two commands cover the work:

| Command      | What it does                                                                 |
|--------------|------------------------------------------------------------------------------|
| `make run`   | the whole modulator at typical: trim search, 3 us of tracking, its figures, and a plot of VREF, VOUT, LX and the coil current in build/run/track.png |
| `make check` | the Python tests, then `signoff run signoff/akeso.toml` over every corner and the mismatch run |

`.ci/run` installs what the project uses and calls `make check`. The open
items are in `signoff/pending`, which CI prints.

## 5. Files

| Path                   | Contents                                                          |
|------------------------|-------------------------------------------------------------------|
| cells/                 | xschem leaf cells, netlisted into build/ by make                  |
| spice/akeso.spice      | top level with the estimated wire loads                           |
| benches/               | ngspice decks and the command benches (track, trim)               |
| akeso/                 | measurements, production trim routine and its ngspice tester      |
| tests/                 | pytest tests of the measurements and the trim routine             |
| signoff/               | sign-off configuration, the locked limits and the pending list    |
| doc/                   | design review table and design failure notes                      |
