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
| driver | level restorers, EN, SWEN, BGOOD and TEST gating, switch interlock, tapered gate drivers |
| power  | PMOS and NMOS switch arrays, switched damper from LX to VOUT                  |

## 2. Results

The table below gives the specification's rows with the figures of the
schematic simulations. Each figure names its corner and the bench run that
made it (`signoff sim signoff/akeso.toml BENCH --corner CORNER`). None comes
from an extracted layout or from the model yet. Rows that are not met are
listed in `signoff/pending` with their best figure.

RESULTS_TABLE

## 3. Pins

The macro has the pins below. Logic inputs are CMOS levels referred to VDD.

| Pin       | Type          | Range               | Function                                        |
|-----------|---------------|---------------------|-------------------------------------------------|
| VDD       | supply        | 4.5 to 5.5 V        | bias, linear stage, comparators and drivers     |
| PVDD      | supply        | equal to VDD        | switch arrays only, tied to VDD on the board    |
| VSS       | ground        | 0 V                 | one substrate ground                            |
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

PVDD is the switch arrays' own supply pin, so that their current can be read
apart from the core's and the switching edges do not ride on the analog
supply.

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
