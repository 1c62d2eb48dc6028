==========================
akeso-tracker design notes
==========================

1. Design failures
==================

Each failure met while the design was built is kept below with its cause and
its fix, in the order they were met. Figures come from schematic simulations
unless a note says otherwise.

1.1 Linear stage
----------------

Starved folded branch
   The PMOS mirrors of the first stage (L 1 um) ran at 2.75 V of drain voltage
   against 1.1 V on their diode, so the tail rose by 20 % and the folded
   branch got 10 uA instead of 40 uA. The output stage then idled at 10 mA.
   Every bias leg and the tail are cascoded now, with diodes that see the
   mirror drain voltage.

Idle current doubled
   MP and MN at L 0.5 um and 2.5 V of drain voltage carry about 2.3 times the
   current of diode-connected replicas at the same gate voltage, because of
   their output conductance. The replica ratio went from 1/50 to 1/25.

Phase margin of 52 degrees at high current
   The gain-2 divider (10 kohm against 0.15 pF of input gate) and the class-AB
   control devices each put a pole near 60 MHz. A 0.17 pF capacitor across
   the upper divider resistor cancels the first, and 100 uA summing branches
   push the second out.

Leakage when disabled
   At ss_cold the gate bias of the class-AB control devices floated to 3.1 V
   with EN low, and 45 uA flowed through the gate clamps. Both gate biases
   are clamped when EN is low.

No start-up of the cascoded bias
   The fully cascoded bias had a stable zero-current state and VOUT stayed at
   0 V after EN rose. Two start-up NMOS gated by the bias input now inject
   current until the 0.35 V resistor node comes up, and draw under 0.4 nA
   afterwards.

Bench arithmetic in ngspice
   The ``compose ... values`` command merged ``0 -0.03`` into one expression
   and gave wrong coil currents, so negative entries are written in
   parentheses. ``if`` does not evaluate plot-qualified vectors, so the bench
   copies them into local vectors first.

1.2 Comparator pair
-------------------

Undriven gate found by the netlister
   xschem exited with status 10, which stops make, because its electrical
   rule check found the HS load diodes' gates unconnected after a net was
   renamed. The net was connected again; the exit status is kept as a check.

Model bin with no valid parameters
   A 20 um nfet_g5v0d10v5 switch drawn as 5 um fingers at L 0.5 um stopped
   BSIM4 with a non-positive Pclm. It is drawn as two 10 um fingers.

Comparator delay of 12 to 34 ns
   The first cut had long-channel loads with cross-coupled gain boost into a
   20 uA hysteresis latch, with time constants near 10 ns. Diode loads, a
   short-channel gain stage and a 40 uA latched output stage bring the
   low-side delay to 5 ns. The first-stage gain fell to about 1.8, so the
   random offset of the later stages now shows at the input (see section 2).

TOUT restorer stuck after one transition
   Its cross-coupled pair, driven with full gate voltage, overpowered inputs
   that swing only 1.4 V. The cross pair is starved to 5 uA from the bias.

TOUT restorer added its own offset
   The starved cross-coupled restorers flipped only once the comparator
   outputs had swung well past their crossing, because 1.1 to 1.4 V of gate
   drive barely beat the latch at ss. At 0.1 mV/ns the HS falling edge read
   6.5 mV late at tt and 22.5 mV at ss, and never fell at ss_cold, so the HS
   offset of -25.6 mV reported there came from TOUT. Each comparator output
   now drives a differential pair with a mirror load and a common-source
   stage, so TOUT switches at the output's own zero crossing. The tout bench
   reads 0.19 to 0.33 mV against its 0.5 mV row.

TOUT pull-up kicked the comparator bias
   The first cut of the new restorers took the 20 uA pull-up (W 16, L 2)
   from pb, the gate line of the comparator tails. Each 5 V edge at its drain
   dipped pb by about 70 mV, moved the LS tail by 20 mV and pushed ATEST
   0.8 mV backwards through its 100 ohm source, so the trim routine rejected
   every falling ramp. The pull-up and the HS pull-down now sit on mirror
   diodes of their own.

Sense bench of 8.5 minutes
   The sweep ran 42 us at a 1 ns step before a 10 ps step phase. The slow
   sweep now covers only -50 to +100 mV with a 50 ps step, about 1.3 minutes.

1.3 Bias, driver and switch arrays
----------------------------------

Ratioed level restorer never flipped
   The 1.5 V gate swing of the restorer's PMOS could not overpower a full-Vgs
   NMOS latch, so the restored high-side signal reached only 0.73 V. A
   current-mirror set and reset branch that cuts itself off once the output
   flips, with a weak holding latch, replaces it.

Interlock oscillated at ff_cold
   The LX edge kicked GN above the interlock's trip point through the NMOS
   array's gate-drain capacitance, which withdrew the PMOS turn-on and left
   65 ps of overlap. A turn-on, once started, is now held until its own
   request drops, so the interlock only blocks the start of a turn-on.

Miller kick on GP at ss_cold
   When the NMOS array switched LX hard, GP dipped below VDD - 1 V and gave
   74 ps of overlap. The last driver stages are strong for turn-off (P 480 um,
   N 160 um) and gentler for turn-on (N 96 um, P 140 um), with edges of
   1.3 ns or less.

DAC reference with almost no CTAT term
   The Vgs device ran near its zero-temperature-coefficient point (W/L 0.5),
   so I x R drifted +1100 ppm/K. It now runs in weak inversion (20/1,
   -1.2 mV/K) with about 31 % PTAT weight, for 31 to 87 ppm/K.

BGOOD high at 3 % of the bias current
   On a 1 us supply ramp the detector node started at 0 V and its 1 uA
   pull-up was too weak at low supply. A 100 fF MIM capacitor from VDD holds
   the node high through fast ramps.

Start-up overshoot of 3.7 times
   A strong start-up kick and a fast Vgs loop overshot. A weaker kick
   (W/L 0.42/8) and 290 fF on the loop's high-impedance node bring the peak to
   1.0 to 1.8 times the final current.

1.4 Trim routine and measurements
---------------------------------

HS offset ramp missed its falling trip point
   The HS offset was read on the same window as the LS one (VREF - 50 mV to
   VREF + 120 mV). At ss_cold six of 30 mismatch samples put the HS falling
   trip point below VREF - 50 mV, TOUT never fell, and the bench stopped. The
   HS ramp now runs from VREF - 100 mV to VREF + 100 mV, and a test holds a
   model comparator at plus and minus 45 mV.

Delay fit stalled for minutes
   The best-fit delay search took 40 s to 160 s per record while simulations
   ran beside it, because numpy's dot and correlate go through OpenBLAS, whose
   threads stall on a busy machine. The search now correlates every trial
   delay at once by FFT and takes well under a second.

Reverse channel conduction read as overlap
   While the coil freewheels with GN at 0 V, LX sits near -0.8 V and the
   NMOS array's channel conducts in reverse beside its body diode (54 mA of
   130 mA at tt). A plain 5 mA test on both channel currents then counted
   both arrays as on while the PMOS array turned off, though no path from
   PVDD to PGND existed. Overlap now counts only while LX lies between the
   on-chip rails, where both currents must flow from PVDD to PGND.


2. Budgets not met
==================

The first cut meets its rows with some of the architecture's block budgets
missed. They are listed here because they narrow the margins of later work.

.. list-table::
   :header-rows: 1

   * - Budget
     - Figure
     - Run
   * - LS random offset under 4 mV sigma
     - 4.95 mV (20 samples, sense bench), 7.6 mV untrimmed in test mode (30
       samples, trim bench at tt)
     - schematic
   * - comparator delay 5 ns at 20 mV overdrive
     - HS 10 ns when recovering from 100 mV below its threshold, 4.5 ns on the
       other edge
     - sense bench at tt, schematic
   * - BGOOD at 80 % of the final bias current
     - 69 to 76 % on a 100 us supply ramp, where BGOOD watches the Vgs/R leg
     - startup bench, schematic
   * - start-up without overshoot
     - up to 1.81 times the final current at ff_cold (10 us ramp)
     - startup bench, schematic
   * - average switching frequency 6 to 12 MHz
     - 8.5 MHz at ss_hot to 28 MHz at ff_cold, in bursts where the envelope
       turns, with 0.93 ns as the shortest dead time
     - track bench, whole sign-off run, schematic
