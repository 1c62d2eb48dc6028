=============================
akeso-tracker design review
=============================

1. Scope
========

The architecture was reviewed before any circuit was drawn, by reviewers who had
only the specification and the architecture. They worked concrete cases by hand
from the PDK's model parameters and ran no simulation. A second reading of the
architecture added three cases later. Every finding that held is below with the
fix now in the design and the run that covers it. No limit of the specification
was eased.

2. First review
===============

The table below lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 34 9 31 26

   * - Failing case
     - Severity
     - Fix
     - Covering run
   * - A high-side comparator on VGP alone never trips when the stage sinks,
       because the class-AB control holds the idle output PMOS at its minimum
       current and its gate rises at most n UT ln 2 (about 20 mV at -40 C).
       The low-side switch then turns on under a conducting high-side switch.
     - serious
     - Both comparators read S = (VGP - VGPQ) + (VGN - VGNQ) through an NMOS
       pair and a PMOS pair into one load, so their thresholds lie exactly Vos
       apart on one signal with no ceiling.
     - sense bench (S swept through +/- 0.5 V both ways) at every corner;
       deadtime_min_ns and overlap_ns of the track bench
   * - With the trips at 22 to 30 mA the sense signal rises only 2 to 3.6
       mV/ns, so 11 to 15 ns of loop delay overshoots +h by less than the
       largest trimmed offset. The NMOS switch then stays off over half the
       envelope and the body diode carries the coil current.
     - serious
     - The hysteresis h is small, so the trips fall at a few mA where S is
       steep. The ripple then comes from the loop delay, and the losses were
       budgeted again at 6 to 12 MHz.
     - track bench: diode_pct, deadtime_min_ns, fsw_mhz at every corner;
       efficiency row
   * - The trim read VGNQ plus the offset, with VGNQ internal and moving about
       50 mV with process, so the search would set a blind code. The high-side
       comparator had no test path.
     - serious
     - In test mode each VGN pair compares ATEST against VREF (the low-side
       one through its offset resistor) and each VGP pair has both inputs on
       VGPQ. TSEL selects the comparator shown on TOUT.
     - trim bench at every corner and over 30 mismatch samples; trim routine
       tests with known offsets and garbled records
   * - TEST did not block the switches. With SWEN high an ATEST ramp above
       about 0.9 V turned the NMOS switch on, and the high-side switch followed.
     - serious
     - TEST holds both switches off in the driver, as SWEN low does.
     - trim bench runs with SWEN high and prints lx_test_swing_v and
       test_supply_ma
   * - The loop-gain bench ended the coil on VOUT's own DC value, so the
       output PMOS sourced up to 160 mA, in deep triode at ss_hot. The idle
       state that tracking uses was never measured.
     - serious
     - The coil's far end sets the coil's DC current to the load's, with VOUT
       at 1, 2.5 and 4 V and the linear stage at idle and at +/- 30 mA. The
       loop is sized at idle.
     - linear bench, nine points at every corner
   * - At an idle gm2 of 55 mS the switching ripple through the output
       impedance gives about 80 mV rms against the 60 mV tracking row.
     - serious
     - The ripple budget is (dI/dt) / (gm2 beta omega_u) with omega_u of at
       least 2 pi 60 MHz and gm2 averaging 100 mS over the ripple.
     - track bench: tracking_error_mv and ripple_mv at every corner
   * - With EN tied to VDD on a 10 us ramp the bias cannot conduct before
       about 2.2 V (near 5 us at ss_cold), so no circuit meets 5 us.
     - moderate
     - Three start-up cases, the worst printed: a 1 us ramp from its start,
       a 10 us ramp with EN rising at its end, and a 100 us ramp from its end.
       The limit stays 5 us.
     - startup bench at every corner
   * - The offset drift allowance assumed code 10, while cancelling a -3 sigma
       random offset needs code 13, whose drift leaves under 1 mV of window.
     - moderate
     - I_DAC times R_os must stay within 1000 ppm/K at code 13, from a PTAT
       current summed with a Vgs/R current on the same resistor type.
     - trim bench at ss_cold and ff_cold and over 30 mismatch samples
   * - The planned switch sizes gave 0.92 and 0.66 ohm at tt, not the 0.8 and
       0.5 ohm of the loss budget.
     - moderate
     - PMOS array of about 7 mm and NMOS array of about 4 mm.
     - switches bench: ron_p_ohm and ron_n_ohm

3. Second review
================

The table below lists the three cases of the second reading and how each is
handled.

.. list-table::
   :header-rows: 1
   :widths: 34 9 31 26

   * - Failing case
     - Severity
     - Fix
     - Covering run
   * - Rising through 2.5 V with the NMOS switch on, the linear current moves
       about 0.94 mA/ns and S about 34 mV/ns, so the 40 mV offset leaves 1.2
       ns of dead time, and 0.6 ns with a +12 mV high-side offset, against
       1.5 ns edges. Nothing stopped the switches from overlapping, and no
       row read it.
     - serious
     - The driver interlocks the switches: the PMOS gate may fall only while
       the NMOS gate is low, and the NMOS gate may rise only while the PMOS
       gate is high. Overlap therefore needs no particular offset to be
       absent.
     - driver bench with overlapping comparator requests, and track bench,
       both held to overlap_ns of zero
   * - No bench loaded the output PMOS with 160 mA at 0.5 V drop, so an
       output stage that gave half of that met every row while the linear-only
       mode clipped well below 4 V.
     - moderate
     - The linear bench adds a linear-only case with 25 ohm at VREF 2.0 V, and
       VOUT must reach 4.0 V within 20 mV.
     - linear bench vout_peak_v at every corner
   * - With SWEN low the coil ends on the switched-off arrays and resonates at
       about 23 MHz inside the loop bandwidth, which no bench saw.
     - moderate
     - A switched res_high_po damper from LX to VOUT is on whenever the
       switches are held off. The linear bench adds linear-only points with
       the coil on LX.
     - linear bench, linear-only points at every corner

4. Review of the first circuit
==============================

The first circuit met every row on the schematic. Its netlists, benches and
tracking waveforms were then read as at a design review, with short runs of
single cells and the track figures recomputed from the saved waveforms. The
table below lists what that reading found and how each case is covered now.

.. list-table::
   :header-rows: 1
   :widths: 34 9 31 26

   * - Failing case
     - Severity
     - Fix
     - Covering run
   * - The drivers took the arrays' gate charge from VDD through its bond and
       neither supply was decoupled on chip. VDD rang about 250 mV near 3 GHz,
       VOUT carried 370 mV peak to peak of residual at tt and 460 mV at
       ff_cold, and LX peaked at 8.1 V on a 5.5 V supply, past the gate-oxide
       limit of the PMOS array.
     - serious
     - PVDD and PGND pins for the arrays, the last driver stages and damped
       on-chip decoupling (1.25 nF on PVDD, 120 pF on VDD). The arrays' gate
       levels come from rails filtered over 100 ns. Every bond is modelled in
       every switching bench, VSS included.
     - track bench: vdd_ring_mv, pvdd_ring_mv, ripple_mv, lx_excursion_v and
       each array's largest gate-source voltage, at every corner
   * - Overlap and dead time were judged at 1 V of gate drive, where the NMOS
       array still carries 37 to 55 mA. At 0.6 V the gates overlapped for
       0.76 ns at ff_cold.
     - serious
     - Each array is judged by its own channel current, on above 5 mA, and
       overlap counts only while LX lies between the rails.
     - track, driver and sense benches (rows no_overlap, interlock, handover)
   * - The interlock released the NMOS array while the PMOS array still
       carried 22 to 58 mA, and the PMOS array while the NMOS array carried
       up to 82 mA (ff_cold).
     - moderate
     - Detectors compare each array's gate with a replica of that array in
       its own domain and release a turn-on only below 5 mA in the other
       array.
     - release bench: current in the other array at each release, at every
       corner
   * - The TOUT restorer was late on one edge by 6.5 mV at tt and 22.5 mV at
       ss and never fell at ss_cold, so the trimmed offset read about 3.5 mV
       high at ss_cold.
     - serious
     - Each comparator output drives a differential pair and a common-source
       stage, whose pull devices sit on mirror diodes apart from the
       comparator bias.
     - tout bench: TOUT trip against each comparator's own, both edges, within
       0.5 mV at every corner
   * - The driver was benched with a 1.5 V swing where the comparators give
       1.09 to 1.36 V, and the comparators with small loads and a fixed bias.
     - moderate
     - The sense bench runs the bias cell, both comparators, the driver and
       the arrays together.
     - sense bench at every corner and over 30 mismatch samples at tt
   * - No bench had a ground bond, while the NMOS array's edges returned
       through the ground of the comparators' references and the DAC.
     - moderate
     - PGND apart from VSS, with its bonds in every switching bench.
     - track bench
   * - With EN falling and rising at ff_cold and 158 mA in the coil, both
       arrays conducted for 0.04 ns while PVDD rang to 6.8 V.
     - moderate
     - Decoupling, detectors in each array's domain, and a mode-change bench
       judged by channel current.
     - modes bench at tt and ff_cold
   * - Each DAC unit carried 1.0 uA into an R_os sized for 0.88 uA, so the
       offset stepped 4.63 mV a code, and no row read the step.
     - minor
     - The DAC reference in the bias cell cut to 4.33 uA.
     - trim bench, dac_step rows at tt

5. Review of the supply change
==============================

The supply arrangement was then read once more by hand calculation before it
was built. The table below lists the findings, each fixed before the circuit
was drawn.

.. list-table::
   :header-rows: 1
   :widths: 34 9 31 26

   * - Failing case
     - Severity
     - Fix
     - Covering run
   * - 100 pF on VDD with a 1 nH bond resonates at 503 MHz with a Q near 160,
       and the driver logic's 11 to 14 pC a switching edge rings it by about
       0.14 V.
     - serious
     - The VDD decoupling is damped near its own sqrt(L/C), and every heavily
       loaded taper stage runs on PVDD.
     - track bench vdd_ring_mv
   * - At PMOS-array turn-on the decoupling supplies the coil step, the gate
       charge and the switch node's charge, about 0.28 A, and 300 pF moves
       the rail by 0.47 V.
     - serious
     - Two bonds on each of PVDD and PGND and 1.25 nF between them, 1 nF of
       it damped by 1.0 ohm, larger than the 600 pF first planned because LX
       and the gate-source voltages needed it at ff_cold.
     - track bench pvdd_ring_mv
   * - At 5.5 V any overshoot of PVDD puts more than 5.5 V across the arrays'
       gates.
     - serious
     - The last driver stages take GN's high level and GP's low level from
       rails filtered over 100 ns, which follow the mean of PVDD - PGND and
       not its ring.
     - track bench pmos_vgs_max_v and nmos_vgs_max_v at every corner
   * - With one ground the coil current's steps move the on-chip VSS by about
       0.12 V under the gain-2 divider and the comparators' pairs.
     - serious
     - PGND for the arrays, the last driver stages and the PVDD decoupling.
     - track bench
   * - An interlock on VDD reads GP while PVDD sits 0.2 to 0.3 V higher and
       releases the NMOS array with 7 to 16 mA still in the PMOS array.
     - moderate
     - Detectors referred to each array's own supply.
     - release bench
