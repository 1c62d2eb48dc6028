========================================================
akeso-tracker hybrid envelope-tracking supply modulator
========================================================

1. Description
==============

akeso-tracker supplies the power amplifier of a handset transmitter from an
envelope reference. It is a hard macro on SKY130 built from the 5 V
g5v0d10v5 devices, for 4.5 to 5.5 V and -40 to 85 C. A class-AB linear
amplifier at gain 2 sets the PA supply VOUT from VREF, and a synchronous buck
stage delivers most of the load current through an external 4.7 uH coil. The
switcher follows the slow part of the envelope and the linear stage supplies
the rest.

The buck stage needs no clock and no dead-time line. Two comparators read the
linear stage's output current at the gates of its class-AB output devices and
switch the buck stage. Both see the same sense signal. The low-side
comparator carries a positive offset, set by a 4-bit DAC current through a
resistor and trimmed at test, so the two switch drives stay apart at every
corner. A gate interlock in the driver releases a turn-on only when the other
switch array carries under 5 mA.

The block diagram is below.

::

                    TRIM[3:0] TEST TSEL ATEST          EN  SWEN
                            |     |    |                |    |
   VREF --> [linear] --VGP,VGN,VGPQ,VGNQ--> [sense] --HS,LS--> [driver] --GP,GN--> [power] --> LX
                |  ^                           |  ^  TOUT          ^   |  DAMP          |   |
                |  |                           |  +--- IB_DAC      |   +----------------+  coil
                |  +-------- VOUT <------------------------------------------------------+--+
                |             |                |                   |
                +--------- 25 ohm PA      [bias] --- IB_LIN, IB_SENSE ---+--- BGOOD

The macro contains the five cells below.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Cell
     - Contents
   * - bias
     - weak-inversion beta multiplier with start-up, Vgs/R leg for a flat DAC
       reference, bias-good detector BGOOD
   * - linear
     - folded-cascode first stage, class-AB control, output devices MP and MN,
       gain-2 divider, VGPQ and VGNQ replicas
   * - sense
     - HS and LS comparators on S = (VGP - VGPQ) + (VGN - VGNQ), 4-bit offset
       DAC, test path and TOUT (drawn in Magic)
   * - driver
     - level restorers, EN, SWEN, BGOOD and TEST gating, interlock with release
       detectors in the arrays' own domains, tapered gate drivers, filtered
       gate-drive rails, VDD decoupling
   * - power
     - PMOS (7 mm) and NMOS (4 mm) switch arrays, switched damper from LX to
       VOUT, PVDD decoupling


2. Pins
=======

The macro has the pins below. Logic inputs are CMOS levels referred to VDD.

.. list-table::
   :header-rows: 1
   :widths: 12 14 20 54

   * - Pin
     - Type
     - Range
     - Function
   * - VDD
     - supply
     - 4.5 to 5.5 V
     - bias, linear stage, comparators, driver logic
   * - PVDD
     - supply
     - equal to VDD
     - switch arrays, last driver stages, decoupling
   * - PGND
     - ground
     - 0 V
     - return of the arrays and the last driver stages
   * - VSS
     - ground
     - 0 V
     - analog ground and substrate
   * - VREF
     - analog input
     - 0.5 to 2.0 V
     - envelope reference
   * - VOUT
     - analog output
     - 1.0 to 4.0 V
     - PA supply, linear-stage output, coil return
   * - LX
     - analog output
     - -1.0 to VDD + 0.7 V
     - switch node, to the coil
   * - EN
     - logic input
     - 0 or VDD
     - bias and linear stage on
   * - SWEN
     - logic input
     - 0 or VDD
     - switcher on, else both switches held off (linear-only mode)
   * - TRIM[3:0]
     - logic input
     - 0 or VDD
     - offset DAC code, 4.0 mV a step at tt, static in operation
   * - TEST
     - logic input
     - 0 or VDD
     - test mode, both switches held off
   * - TSEL
     - logic input
     - 0 or VDD
     - comparator shown on TOUT in test mode, 0 selects LS
   * - ATEST
     - analog input
     - 0 to 2.0 V
     - trim ramp, compared with VREF in test mode
   * - TOUT
     - logic output
     - 0 or VDD
     - state of the selected comparator in test mode

The modes follow from EN, SWEN and TEST. With EN low the bias is off and both
switches are held off by static CMOS that needs no bias. The comparators reach
the switches only while EN, SWEN and BGOOD are high and TEST is low. Whenever
the switches are held off, the damper ties LX to VOUT through about 700 ohm so
the coil's ring dies away. With EN high and SWEN low (linear-only mode) the
linear stage alone drives VOUT.


3. Operating conditions
=======================

The macro is specified and simulated under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - supply VDD, PVDD tied on the board
     - 4.5
     - 5.0
     - 5.5
     - V
   * - temperature
     - -40
     - 27
     - 85
     - C
   * - VREF
     - 0.5
     - 1.25
     - 2.0
     - V
   * - envelope frequency, specified
     -
     - 1
     -
     - MHz
   * - load resistance (PA)
     -
     - 25
     -
     - ohm
   * - coil, with 1 ohm series resistance
     -
     - 4.7
     -
     - uH

The four sign-off corners are tt (5.0 V, 27 C), ss_hot (4.5 V, 85 C,
resistors and capacitors high), ss_cold (4.5 V, -40 C, high) and ff_cold
(5.5 V, -40 C, low).

The g5v0d10v5 gate oxide is allowed at most 5.5 V in this design, the top of
the supply range. The last two stages of each gate driver work between a
rail filtered from PVDD or PGND and the other supply, so the arrays' gates
and those stages follow the mean supply and not its ring. Gates driven from
one domain into the other swing between crossing rails held 0.15 to 0.4 V
inside VDD and VSS, and the PVDD decoupling is MIM capacitance, so no gate
oxide spans the full PVDD - PGND. The table below gives the stress figures of
the whole sign-off run named in section 4.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10 10

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Bench
   * - PMOS array source-gate voltage (V)
     - 5.5
     - 4.958
     - 4.472
     - 4.472
     - 5.403
     - track
   * - NMOS array gate-source voltage (V)
     - 5.5
     - 4.911
     - 4.408
     - 4.410
     - 5.405
     - track
   * - largest gate oxide voltage, PVDD domain (V)
     - 5.5
     - 4.979
     - 4.496
     - 4.498
     - 5.472
     - track
   * - LX beyond the board rails (V)
     - 1.0
     - 0.916
     - 0.830
     - 0.986
     - 0.981
     - track
   * - on-chip PVDD - PGND peak (V)
     -
     - 5.142
     - 4.628
     - 4.628
     - 5.642
     - track
   * - on-chip VDD - VSS peak (V)
     -
     - 5.004
     - 4.504
     - 4.503
     - 5.506
     - track
   * - largest gate oxide voltage, VDD domain (V)
     - 5.5
     - 5.093
     - 4.583
     - 4.594
     - 5.600
     - track
   * - largest gate oxide voltage in mode changes (V)
     - 5.5
     - 5.000
     -
     -
     - 5.500
     - modes
   * - on-chip PVDD - PGND peak in mode changes (V)
     -
     - 5.124
     -
     -
     - 5.637
     - modes
   * - on-chip VDD - VSS peak in mode changes (V)
     -
     - 5.095
     -
     -
     - 5.709
     - modes
   * - largest gate oxide voltage, VDD domain, in mode changes (V)
     - 5.5
     - 36.09
     -
     -
     - 20.59
     - modes

The on-chip PVDD - PGND still peaks above 5.5 V at ff_cold, but no gate oxide
spans it. The VDD domain has no filtered rail, and both of its oxide rows are
missed and open in signoff/pending. While tracking at ff_cold the worst is
the sense cell's TOUT-select gate (5.600 V), whose series node floats 0.10 V
below VSS with TEST low. In the mode changes the inner nodes of the bias
cell's long pull-up stacks have no DC path while EN is low and swing to
-35.7 V at tt and -19.3 V at ff_cold in the simulation at the EN rise, and
the linear stage's restart after EN rings VDD - VSS to 5.709 V at ff_cold.
The kit's MOS models run in ngspice with junctions that never break down and
with quasi-static channel charge, and such a node with no DC path then swings
tens of volts at an enable edge, which silicon does not. The swing is
therefore not taken as physical, and the row stays open.


4. Electrical characteristics
=============================

The figures below come from one whole run of ``make check`` by ``.ci/run`` on
a clean clone of commit b2233f8, which ran ``signoff run`` on
signoff/sense.toml and signoff/akeso.toml. Every row was met in that run
except the two VDD-domain gate-oxide rows, which are listed in
signoff/pending, and the verdict was SIGNOFF OPEN. With those two rows open
no release run can pass, so the macro is not released. The model's figures
come from the model bench of the same run, marked M. Typical is the tt
corner, and minimum and maximum are taken over tt, ss_hot, ss_cold and
ff_cold. Every bench that holds the comparator pair (track, trim, sense,
tout, linear, quiescent, bias, modes and model) simulates the sense cell as
extracted from its layout, with its wiring capacitance, marked E below. The
startup, switches, driver and release benches hold schematics only, marked
S. Every other cell is simulated from its schematic with estimated wire
loads. The trim bench takes the offsets before trim, at code 0 and at each
step code at 27 C on the corner's process and supply. Unless
stated, the envelope is 2.5 V plus or minus 1.5 V at 1 MHz into 25 ohm, with
the trim code found by the production search at 27 C.

.. list-table::
   :header-rows: 1
   :widths: 38 8 8 8 8 14 16

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run
   * - average efficiency
     - 82.7
     - 85.4
     - 86.9
     - %
     - at least 60
     - track, E
   * - rms tracking error after best-fit delay and gain
     - 30.7
     - 43.3
     - 53.4
     - mV
     - at most 60
     - track, E
   * - share of supply power through the switch arrays
     - 85.6
     - 92.2
     - 92.2
     - %
     - at least 70
     - track, E
   * - average switching frequency
     - 5.0
     - 7.5
     - 12.0
     - MHz
     -
     - track, E
   * - output ripple, peak to peak
     - 180
     - 268
     - 336
     - mV
     -
     - track, E
   * - body-diode share of time
     - 5.5
     - 7.3
     - 11.6
     - %
     -
     - track, E
   * - shortest dead time, by channel current
     - 0.11
     - 0.13
     - 0.18
     - ns
     -
     - track, E
   * - both arrays above 5 mA with LX between the rails
     - 0
     - 0
     - 0
     - ns
     - at most 0
     - track, E
   * - VDD ring, peak to peak
     - 7
     - 9
     - 12
     - mV
     -
     - track, E
   * - PVDD ring, peak to peak
     - 243
     - 284
     - 284
     - mV
     -
     - track, E
   * - linear stage closed-loop bandwidth, worst of nine points
     - 9.4
     - 15.7
     - 27.9
     - MHz
     - at least 8
     - linear, E
   * - linear stage phase margin, worst of nine points
     - 70.1
     - 72.4
     - 75.2
     - deg
     - at least 50
     - linear, E
   * - VOUT in linear-only mode, VREF 2.0 V, 160 mA
     - 3.998
     - 3.999
     - 3.999
     - V
     - at least 3.98
     - linear, E
   * - linear-only bandwidth at 160 mA
     - 3.8
     - 33.1
     - 58.5
     - MHz
     -
     - linear, E
   * - quiescent current, switcher idle, VREF 1.25 V, tt only
     -
     - 2.53
     -
     - mA
     - at most 2.6
     - quiescent, E
   * - LS offset before trim, code 10
     - 40.4
     - 40.4
     - 40.9
     - mV
     -
     - trim, E
   * - LS offset after trim at 27 C, measured at the corner
     - 40.3
     - 40.4
     - 41.1
     - mV
     - 32 to 48
     - trim, E
   * - same, 30 mismatch samples at tt
     - 38.1
     -
     - 42.0
     - mV
     - 32 to 48
     - trim, E
   * - trim code found
     - 10
     - 10
     - 10
     -
     -
     - trim, E
   * - HS offset
     - -0.00
     - 0.00
     - 0.06
     - mV
     -
     - trim, E
   * - LS hysteresis in test mode
     - 13.7
     - 18.2
     - 22.2
     - mV
     -
     - trim, E
   * - gap between LS and HS thresholds
     - 31.2
     - 32.8
     - 35.6
     - mV
     - at least 0
     - sense, E
   * - same, 30 mismatch samples at tt
     - 18.9
     -
     - 49.7
     - mV
     - at least 0
     - sense, E
   * - HS comparator delay
     - 8.0
     - 10.8
     - 13.5
     - ns
     -
     - sense, E
   * - LS comparator delay
     - 5.3
     - 7.4
     - 9.5
     - ns
     -
     - sense, E
   * - comparator and driver to the array gates
     - 10.6
     - 13.9
     - 17.2
     - ns
     -
     - sense, E
   * - TOUT trip error against the comparator
     - 0.36
     - 0.43
     - 0.44
     - mV
     - at most 0.5
     - tout, E
   * - DAC current times R_os, drift over -40 to 85 C
     - 28
     - 76
     - 109
     - ppm/K
     - at most 1000
     - bias, E
   * - LS offset step a code at 27 C, full scale
     - 4.00
     - 4.00
     - 4.05
     - mV
     -
     - trim, E
   * - same, lowest and highest of the full scale and each TRIM bit alone
       (tt only)
     - 3.97
     -
     - 4.00
     - mV
     - 3.6 to 4.4
     - trim, E
   * - LS offset at code 0, 27 C
     - 0.28
     - 0.40
     - 0.40
     - mV
     -
     - trim, E
   * - bias start-up from enable
     - 0.79
     - 0.95
     - 1.15
     - us
     - at most 5
     - startup, S
   * - PMOS array on-resistance at 100 mA
     - 0.626
     - 0.812
     - 1.027
     - ohm
     - at most 1.2
     - switches, S
   * - NMOS array on-resistance at 100 mA
     - 0.378
     - 0.474
     - 0.599
     - ohm
     - at most 0.75
     - switches, S
   * - slowest gate edge, 10 to 90 %
     - 0.91
     - 1.13
     - 1.36
     - ns
     - at most 3
     - switches, S
   * - LX capacitance, both arrays off
     - 5.50
     - 5.58
     - 5.67
     - pF
     -
     - switches, S
   * - drive energy per switching cycle
     - 0.316
     - 0.424
     - 0.499
     - nJ
     -
     - switches, S
   * - driver delay, worst edge
     - 2.11
     - 2.30
     - 2.69
     - ns
     -
     - driver, S
   * - interlock overlap
     - 0
     - 0
     - 0
     - ns
     - at most 0
     - driver, S
   * - other array's current at each release
     - 0.16
     - 0.36
     - 0.96
     - mA
     - at most 5
     - release, S
   * - largest gate oxide voltage, PVDD domain, tracking
     - 4.496
     - 4.979
     - 5.472
     - V
     - at most 5.5
     - track, E
   * - on-chip PVDD - PGND peak while tracking
     - 4.628
     - 5.142
     - 5.642
     - V
     -
     - track, E
   * - mode-change overlap (tt and ff_cold)
     - 0
     - 0
     - 0
     - ns
     - at most 0
     - modes, E
   * - mode-change recovery (tt and ff_cold)
     - 0.46
     - 0.53
     - 0.53
     - us
     - at most 1
     - modes, E
   * - largest gate oxide voltage in mode changes (tt and ff_cold)
     - 5.000
     - 5.000
     - 5.500
     - V
     - at most 5.5
     - modes, E
   * - largest gate oxide voltage, VDD domain, tracking
     - 4.583
     - 5.093
     - 5.600
     - V
     - at most 5.5
     - track, E
   * - on-chip VDD - VSS peak while tracking
     - 4.503
     - 5.004
     - 5.506
     - V
     -
     - track, E
   * - largest gate oxide voltage, VDD domain, mode changes (tt and ff_cold)
     - 20.59
     - 36.09
     - 36.09
     - V
     - at most 5.5
     - modes, E
   * - on-chip VDD - VSS peak in mode changes (tt and ff_cold)
     - 5.095
     - 5.095
     - 5.709
     - V
     -
     - modes, E
   * - LX swing through a trim ramp with SWEN high
     - 66
     - 77
     - 91
     - uV
     - at most 100000
     - trim, E
   * - arrays' supply current through that ramp
     - 0.5
     - 1.2
     - 4.4
     - nA
     - at most 10000
     - trim, E
   * - model efficiency minus the transistors' (tt only)
     -
     - 1.04
     -
     - points
     - at most 3
     - model, M
   * - model efficiency on the OFDM envelope (tt only, stretch)
     -
     - 73.4
     -
     - %
     - at least 55
     - model, M

The quiescent current is taken with VREF at 1.25 V and no load. It rises
with VREF and exceeds 2.6 mA at VREF 2.0 V (2.66 mA at tt, from a copy of the
quiescent bench with VREF at 2.0 V on commit b2233f8, sense cell
extracted).

In linear-only mode at 160 mA the output PMOS works in triode, which is why
the bandwidth there falls to 3.8 MHz at ss_hot. The bandwidth and phase
margin rows read the nine tracking points, where the linear stage carries at
most 30 mA.

The drawn sense cell alone passed its own sign-off in the same run (SIGNOFF
PASS, DRC clean in KLayout's deck and in Magic's full rules, LVS match). Its
low-side offset after trim, simulated on the extracted cell alone, is 40.4,
41.7, 39.5 and 38.2 mV at tt, ss_hot, ss_cold and ff_cold. The extracted cell
is slower than its schematic, because its wiring adds about 2.3 pF.


5. Typical curves
=================

The curves below come from the sweeps that ``make sweep-code``,
``make sweep-supply``, ``make sweep-frequency``, ``make loop-gain`` and
``make offset-samples`` run outside CI. The trim code and mismatch sweeps
ran on commit b2233f8, whose circuits are those of section 4. The supply,
frequency and loop-gain sweeps ran on the circuits of commit 0cf8ec4, before
the gate-drive rails were reworked against the PVDD rail's oxide stress and
before the DAC reference was set for a step of 4 mV. Section 4 gives the
present figures. Each writes a table under doc/data with the command
that made it, failed runs included, and ``make datasheet-plots`` draws the
curves from those tables with doc/plot_datasheet.py. The tracking figures in
the tables were taken again from each run's saved waveforms after the
switching-frequency count was corrected (a turn-on counts only after 2 ns
off). Every point holds the sense cell extracted from its layout and the
other cells as schematics. The model's lines come from ``make model-record``
on the circuits of commit 976eefc, whose tables name their runs.

.. figure:: track_tt.png
   :width: 600px

   VREF, VOUT, LX and the coil current at tt (trim code 10), from the track
   bench of the whole sign-off run of section 4, drawn by
   benches/plot_track.py.

5.1 Trim code
-------------

The trim code sets the gap between the two comparators' thresholds, and so
the dead time at each hand-over. The figure below holds the tracking bench
at tt at each code in place of the trim search. Efficiency peaks at 85.9 %
near codes 4 to 8 and falls to 84.5 % at code 15, because a wider gap leaves
the coil longer in the NMOS body diode (4.2 % of the time at code 0 and 8.8 %
at code 15). Toward code 0 the switching frequency rises from 7.5 to 8 MHz
and the efficiency falls again, to 85.0 %. The tracking error stays between
42.9 and 43.8 mV, and no code left both arrays conducting with LX between the
rails. These runs hold no mismatch. The LS offset at code 0 is given in
section 4.

.. figure:: curve_code.png
   :width: 600px

   Efficiency and tracking error against the trim code at tt
   (``make sweep-code``, table doc/data/sweep_code.txt).

5.2 Supply
----------

The figure below holds the tracking bench at the tt process and 27 C with
VDD and PVDD at 4.5, 5.0 and 5.5 V, each with its own trim search. A higher
supply steepens the coil current's rise, so the switching frequency grows
from 5.5 to 9.0 MHz and the efficiency falls from 86.3 to 82.8 %. The
tracking error grows from 38.9 to 45.9 mV. At 5.5 V the arrays' gates see
5.377 V (PMOS) and 5.424 V (NMOS), under the 5.5 V allowed.

.. figure:: curve_supply.png
   :width: 600px

   Efficiency and tracking error against supply at the tt process and 27 C
   (``make sweep-supply``, table doc/data/sweep_supply.txt). The model's line
   joins the model bench at 4.5, 5.0 and 5.5 V (table
   doc/data/model_supply.txt, whose header names the runs).

5.3 Envelope frequency
----------------------

The figure below holds the tracking bench at tt with the envelope at 0.5, 1,
2 and 4 MHz, each run with its own trim search (code 9 in all four). Up to
1 MHz the switcher runs hysteretically at 10.5 and 7.5 MHz and carries 92 to
93 % of the supply power. At 2 MHz the load current changes faster (up to
0.75 A/us) than the coil can follow with the supply across it, and the
switcher changes state only once in each envelope period. Its share of the
supply power then falls to 75 % at 2 MHz and 65 % at 4 MHz, and the
efficiency to 80.3 and 77.2 %. The tracking error is 49.2, 42.7, 29.7 and
57.8 mV at 0.5, 1, 2 and 4 MHz. It is lowest at 2 MHz, where the switcher
no longer switches at about 8 MHz. The 2 us window of the bench holds a
single envelope period at 0.5 MHz.

.. figure:: curve_frequency.png
   :width: 600px

   Efficiency and tracking error against envelope frequency at tt
   (``make sweep-frequency``, table doc/data/sweep_frequency.txt), with the
   model's line on the parameters of its tt run (table
   doc/data/model_frequency.txt, section 9).

5.4 Linear stage loop gain
--------------------------

The linear stage's bandwidth is lowest at ss_hot, and there at VOUT 4 V with
the stage idle, where the output devices' transconductance is least. The
figure below gives its loop gain, taken by a Tian probe between the drains of
the output devices and the gain-2 divider with the coil's DC current forced
as in the linear bench. At that point the closed-loop bandwidth is 9.39 MHz,
the loop crosses unity at 7.60 MHz and the phase margin is 94.5 degrees. Over
the nine points at ss_hot the bandwidth lies between 9.39 and 31.05 MHz and
the phase margin between 75.9 and 94.7 degrees. The loop gain below 1 MHz
reads only about 15 dB, because the coil's far end is at AC ground in the
bench and its 1 ohm loads VOUT.

.. figure:: curve_loop_gain.png
   :width: 600px

   Loop gain magnitude and phase of the linear stage at ss_hot, VOUT 4 V at
   idle (``make loop-gain``, deck benches/loop_gain.sp, table
   doc/data/loop_gain.txt, 201 of the 253 points of the AC run).

5.5 Trimmed offset over mismatch
--------------------------------

The figure below gives the low-side offset of the trim bench at tt over the
30 fixed-seed mismatch samples (seeds 1 to 30), before trim at code 10 and
after the search, from ``make offset-samples`` on commit b2233f8. Before trim
the offset spreads from 31.05 to 52.07 mV (sigma 5.79 mV). The search picks
codes 7 to 12, and the trimmed offset lies between 38.11 and 42.01 mV (mean
40.27 mV, sigma 1.11 mV), inside the specification's 32 to 48 mV. The HS
offset, which is not trimmed, spreads from -10.03 to 14.42 mV (sigma 6.79 mV)
over the same samples.

.. figure:: curve_offset.png
   :width: 600px

   LS offset before and after trim over 30 mismatch samples at tt, sorted by
   the trimmed offset (``make offset-samples``, table
   doc/data/offset_samples.txt).


6. Trim procedure
=================

The low-side offset is trimmed once at test, at 27 C, through the test pins.
TEST high holds both switches off, ties each comparator's VGP pair to VGPQ,
and feeds each VGN pair from ATEST against VREF, so the trip point of the
selected comparator, read on TOUT, lies at VREF plus its offset. The steps
are below.

#. Hold EN high, TEST high and TSEL low (LS on TOUT), apply the supply and
   wait 1.5 us for the bias to settle.
#. Hold VREF at 0.9 V and set the nominal code 10 on TRIM[3:0].
#. Ramp ATEST at 0.1 mV/ns from VREF - 50 mV to VREF + 120 mV and back, and
   take the rising and falling trip points from TOUT. The offset is the mean
   of the two minus VREF, and the hysteresis is their difference.
#. Predict the code nearest 40 mV from the step of 4 mV, measure it, and
   step the code by one until two measured codes bracket 40 mV. Later ramps
   cover plus or minus 25 mV around the predicted trip-point centre, and a
   ramp that misses repeats with the wide window.
#. Keep the measured code whose offset lies nearest 40 mV, the lower code on
   a tie, and hold it on TRIM[3:0] in operation.

The ramp's delay cancels in the mean of the two trip points, and the offset
before trim is the one at code 10. The tester drives VREF and ATEST through
100 ohm and loads TOUT with 2 pF. The HS offset can be read the same way with
TSEL high on a ramp from VREF - 100 mV to VREF + 100 mV, and needs no trim.

Each record holds ATEST as the tester applies it, not as measured at the
pin. Behind the 100 ohm source the pin can step back through kick-back as
the comparator switches, and such a record is not monotonic. A record that
is truncated, not monotonic, starts on the wrong side or never crosses is
rejected, and the search stops with an error.

The trim bench runs this routine through the same pins in ngspice. It starts
the part from an operating point, keeps it powered between ramps, and settles
0.3 us after each change of code or TSEL, where a production tester waits the
1.5 us of power-up once. It records the ATEST pin itself, behind the 100 ohm
source, with the supplies applied without bond wires. A ramp fails if the
bias current at its start differs from its end by more than 0.1 %.


7. Application notes
====================

The coil is 4.7 uH with 1 ohm of series resistance (a Q of 30 at 1 MHz),
from LX to VOUT, and the PA load sits from VOUT to ground. PVDD is tied to
VDD and PGND to VSS on the board. All figures of this datasheet assume a
board supply that is stiff at the far end of the bond wires, and a VREF
source of 50 ohm.

The bonds below are modelled in every bench that switches the arrays, each
wire as 20 milliohm and 1 nH.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Pin
     - Wires
     - Carries
   * - PVDD
     - 2
     - the arrays' current, the last driver stages and their decoupling
   * - PGND
     - 2
     - the return of the same
   * - VDD
     - 1
     - bias, linear stage, comparators and driver logic
   * - VSS
     - 1
     - their return and the substrate

The switched current never flows through VDD or VSS, so the comparators'
references and the gain-2 divider do not ride on the arrays' edges. The
on-chip decoupling is sized for the loop inductance of two wires on each of
PVDD and PGND, with which the on-chip PVDD rings by 254 to 286 mV peak to
peak while tracking.

The decoupling is on chip and is listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 20 52

   * - Between
     - Capacitance
     - Construction
   * - PVDD and PGND
     - 1.25 nF
     - 250 pF of stacked MIM capacitance undamped, and 1 nF of stacked MIM
       capacitance in series with 1.0 ohm (near the square root of 1 nH over
       1.25 nF), so that no gate oxide spans the rail
   * - VDD and VSS
     - 120 pF
     - 21 pF of MOS capacitance undamped, and 102 pF of stacked MIM
       capacitance in series with 3 ohm (near the square root of 1 nH over
       100 pF)
   * - GN rail to PGND
     - 200 pF
     - filtered from PVDD through 500 ohm
   * - GP rail to PVDD
     - 300 pF
     - filtered from PGND through 330 ohm

The gate-drive rails follow the mean of PVDD - PGND less the drop of the gate
charge and of a small bleed (75 uA and 160 uA at tt, on only while the
switcher is enabled). Each rail has a time constant of about 100 ns, so the
arrays' gate drive follows a supply step that slowly.

TRIM[3:0] must be static while the switcher runs. The code found at test
applies over the whole temperature range, because the DAC current times R_os
drifts by at most 109 ppm/K (section 4).


8. Area
=======

The drawn sense cell measures 38,362 um2 (about 125 by 310 um), from the
sense.toml run of section 4. The other four cells are not drawn yet.

.. figure:: sense_layout.png
   :width: 600px

   Layout of the sense cell, drawn by layout/plot_sense.py (``make
   layout-png``) from the GDS that layout/sense.tcl builds.

The whole macro is estimated by doc/area_estimate.py (``make
area-estimate``, table doc/data/area_estimate.txt) from the device sizes in
the schematic netlists. It sums the footprint of every device as the kit's
Magic generators draw it without a guard ring, with each m copy counted. The
MIM capacitors of the second layer sit over their first-layer twins and over
the MOS capacitors beside them, so each such stack counts once at its largest
footprint. Wells, guard rings, dummies, the spacing between devices, routing
and pads are left out. The estimate is below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Cell
     - Transistors (um2)
     - Resistors (um2)
     - Capacitors (um2)
     - Total (um2)
   * - bias
     - 2,182
     - 2,053
     - 237
     - 4,472
   * - linear
     - 9,369
     - 419
     - 395
     - 10,184
   * - sense
     - 3,225
     - 73
     - 0
     - 3,298
   * - driver
     - 2,524
     - 5,082
     - 128,311
     - 135,916
   * - power
     - 10,202
     - 6,532
     - 356,286
     - 373,020
   * - macro
     - 27,501
     - 14,159
     - 485,230
     - 526,890

The device footprints of the macro add up to about 0.53 mm2, of which the
decoupling and rail-filter stacks take 0.49 mm2. The drawn sense cell is
11.6 times its own device footprint, because its matched pairs, DAC arrays,
dummies and substrate rings are spread out for matching. With the drawn sense
cell in place of its footprint, the estimate of the macro is about 0.56 mm2,
to which the other four cells will add their own wells, rings and routing
once drawn.


9. Model of errors and losses
=============================

akeso/model.py is a behavioural model of the modulator that runs in a few
seconds where the transistor run takes minutes, so records too long for
ngspice are taken on it. It follows the hysteretic current-feedback loop of
the behavioural model in the dissertation on wideband envelope tracking and
hybrid EER power amplifiers for WLAN 802.11g OFDM signals (Chapter 4) on a
0.1 ns step. The coil current is integrated from the switch states, with LX
at the supply less the PMOS array's drop, at the NMOS array's drop, or on a
body diode while both are off. The linear stage holds VOUT at twice VREF
through its closed-loop bandwidth, less the drop of its closed-loop output
impedance R + sL / (1 + s tau), whose L and tau follow the stage's current.
Its current passes through the sense curve measured at VOUT 1, 2.5 and 4 V
and a first-order lag into S, and the four measured trip levels and delays
decide each switch's state, with the interlock never leaving both on.

The losses are taken on the waveform, each as its own term: switch
conduction, crossover, the switch node's charge and the gate drive
(Kwak, "High efficiency wideband envelope tracking power amplifier for
next-generation wireless communications", Chapter 2, eqs. 2.2 to 2.6),
body-diode conduction, the coil's resistance, the linear stage's own
dissipation (the same dissertation, Chapter 4, eqs. 4.2 and 4.3), the
quiescent current and an estimate of the decoupling's damping. The supply
power is the load power plus every term, and the tests hold it equal to the
power drawn from the supply currents on the waveform. The output noise of the
linear stage from ``.noise`` at the corner, integrated from 10 kHz to
20 MHz, is added to the tracking error in quadrature as an estimate, because
ngspice has no periodic noise analysis and its devices are silent in
transient.

Every parameter comes from the block simulations of the model bench
(benches/model.py) at the corner, with the sense cell extracted and the
other cells as schematics, after the production trim at 27 C. The table
below gives them at tt, from the model bench of the whole run named in
section 4.

.. list-table::
   :header-rows: 1
   :widths: 46 18 14 22

   * - Parameter
     - tt
     - Unit
     - Block run
   * - PMOS array on-resistance at 100 mA
     - 0.812
     - ohm
     - switches
   * - NMOS array on-resistance at 100 mA
     - 0.474
     - ohm
     - switches
   * - LX capacitance, both arrays off, mid-rail
     - 5.58
     - pF
     - switches
   * - drive energy per switching cycle
     - 0.424
     - nJ
     - switches
   * - NMOS body diode at 100 mA
     - 0.788
     - V
     - switches
   * - switch edge
     - 1.13
     - ns
     - switches
   * - HS trips on S, PMOS asked on / released
     - -5.86 / 4.73
     - mV
     - comparators
   * - LS trips on S, NMOS asked on / released
     - 40.39 / 26.95
     - mV
     - comparators
   * - delay, PMOS array on / off
     - 12.2 / 10.7
     - ns
     - comparators
   * - delay, NMOS array on / off
     - 11.4 / 8.9
     - ns
     - comparators
   * - lag of S behind the stage's current
     - 0.68
     - ns
     - linear
   * - closed-loop bandwidth at idle
     - 15.38
     - MHz
     - linear
   * - output impedance at idle, R / L / tau
     - 0.096 / 236 / 1.80
     - ohm / nH / ns
     - linear
   * - output noise, 10 kHz to 20 MHz
     - 123
     - uV rms
     - noise
   * - quiescent current
     - 2.531
     - mA
     - quiescent

The model bench also runs the whole macro's tracking transient at the same
corner and prints the two side by side. The figures below are from the same
run. The specification asks the model to agree with the transistors on
efficiency at typical within 3 points (row model_agreement).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure at tt
     - Model
     - Transistors
   * - efficiency (%)
     - 84.41
     - 85.44
   * - average switching frequency (MHz)
     - 7.3
     - 7.5
   * - tracking error (mV rms)
     - 41.2
     - 43.3
   * - output ripple, peak to peak (mV)
     - 272
     - 268
   * - switcher share (%)
     - 92.1
     - 92.2
   * - body-diode share of time (%)
     - 6.86
     - 7.35

The model's efficiency lies 1.04 points from the transistors' (row
model_agreement, at most 3). Its tracking error is 5 % low and its ripple 2 %
high. The model counts its switching frequency over 10 us, while the
transistor run counts over its 2 us window, whose figure moves in 0.5 MHz
steps. The loss terms at tt are below. A term for the switcher's rest power
with SWEN high is in the model, but the model bench does not measure that
power apart from the quiescent current yet, so it reads zero and is left out
of the table.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Loss at tt
     - mW
   * - conduction
     - 7.9
   * - crossover
     - 2.7
   * - switch node
     - 0.7
   * - gate drive
     - 3.1
   * - body diode
     - 4.9
   * - coil
     - 11.5
   * - linear stage
     - 11.0
   * - quiescent
     - 12.7
   * - damping
     - 0.1

The OFDM record is a synthesised 20 MHz-class signal shaped like 802.11g
(52 of 64 subcarriers at 312.5 kHz, 16-QAM, five symbols of 4 us with a
0.8 us cyclic prefix, seed 1 of numpy's default generator, akeso/envelope.py),
whose envelope is clipped to 7.7 dB peak-to-average power ratio and mapped
to VOUT of 1 to 4 V. On it the model gives 73.4 % efficiency (the
specification's stretch row asks at least 55 %) and 85 mV of tracking
error, in the same model bench run.

The macro should later take a 20 MHz envelope. The model's record against
envelope frequency, on the parameters of the model bench at tt, is below,
from the same run. The model's line in section 5.3 comes from ``make
model-record`` on the circuits of commit 976eefc (table
doc/data/model_frequency.txt).

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Envelope frequency (MHz)
     - Efficiency (%)
     - Tracking error (mV rms)
   * - 1
     - 84.3
     - 43
   * - 2
     - 79.7
     - 26
   * - 5
     - 76.1
     - 62
   * - 10
     - 74.8
     - 180
   * - 20
     - 73.4
     - 443

Above 2 MHz the switcher follows only the slow part of the envelope and the
linear stage's output impedance sets the error. In the model, with the
output inductance and the sense lag scaled inversely with the bandwidth, the
tracking error at 20 MHz meets 60 mV with about 67 MHz of closed-loop
bandwidth, against 15.4 MHz now, in line with the 60 MHz of the
architecture. These records gate nothing.


10. Logic
=========

The macro has no clocked logic. The gating of EN, SWEN, BGOOD and TEST in
the driver is static CMOS, so no logic bench, reset test or digital flow
applies.
