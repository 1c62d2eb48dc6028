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

Operating point by transient fallback at ss_cold
   In the first whole run after the rail rework, the operating point of the
   linear-only point at VREF 2.0 V (160 mA through MP) at ss_cold failed gmin
   and source stepping, and ngspice found it only by its transient fallback,
   which signoff notes.
   The hard nodes are leakage-defined ones at -40 C: the stack nodes of the
   sense cell's test-select gates (TEST and TSEL low) and of the driver's
   interlock gates (SWEN low). The fallback leaves them unsettled, with one
   stack node at -0.14 V. Larger iteration limits and more gmin or source
   steps did not help. As a diagnostic only, a 10 Mohm resistor from the
   sense cell's g1_0 node to VSS let true gmin stepping converge, and every
   node of the linear stage then agreed with the fallback solution within
   18 uV (VOUT 3.998883 V in both), so the bench's figures do not depend on
   the unsettled nodes. The gates are ordinary static CMOS, and the sense
   cell is drawn, so the circuit is unchanged and the note stays in the run.
   In the whole run at b2233f8 the note came at ss_hot instead, on the
   linear-only point at VREF 0.5 V (30.0 MHz and 74.6 degrees, far from the
   rows' worst), and ss_cold converged. No diagnostic run was made on that
   point.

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

Interlock detectors added 10 ns to each hand-over
   The first release detectors were skewed inverters sized to trip at 1.4 to
   3 mA of array current. Their outputs slewed at 0.25 V/ns, so each
   hand-over grew by 10 to 12 ns, the body diode carried 19 % of the time and
   the efficiency at tt fell to 83.4 %. Each detector is now a differential
   pair that compares the array's gate with a small replica of that array in
   its own domain (1/12.5 of the PMOS array on PVDD, 1/20 of the NMOS array
   on PGND), with a tail switched by the driver's enable.

Gate-drive rails back at the supply between edges
   Rails filtered with 10 to 20 ns recovered before the next turn-off, and
   the last stage's gate-drain feedthrough pushed GP 25 to 30 mV below PGND
   and GN 20 mV above PVDD. The filters now hold 100 ns (500 ohm with 200 pF
   for GN, 330 ohm with 300 pF for GP), and switched bleeds of 75 and 160 uA
   keep the rails inside PVDD - PGND after a pause in switching.

Gate-source voltage above 5.5 V at ff_cold
   With the last stages straight on PVDD and PGND and 600 pF of decoupling,
   the PMOS array saw 5.632 V and the NMOS array 5.555 V at ff_cold, and LX
   went 1.012 V below ground. Three recorded attempts on the track bench at
   ff_cold followed. Filtered rails of 50 ohm with 200 pF and 34 ohm with
   300 pF gave 5.515 and 5.518 V. Rails of 100 and 50 ohm with a 240 um GN
   hold device gave 5.515 and 5.521 V. Rails at 100 ns with 1.25 nF of PVDD
   decoupling and 1.0 ohm of damping gave 5.416 and 5.460 V with LX at
   0.981 V, and the switched bleeds brought the final figures to 5.347 and
   5.407 V. The PVDD decoupling grew to about 0.25 mm2 of MIM capacitor on
   the way, against 0.1 mm2 in the architecture.

LX 1.01 V below ground at ff_cold
   At -40 C the NMOS body diode drops about 0.9 V while it carries the off
   phase at the top of the envelope, and the PGND ring after a PMOS-array
   turn-off adds 0.1 V. The larger PVDD decoupling brings LX to 0.98 V below
   ground.

Detector output floating in test mode
   With the switcher held off, the PMOS release detector's tail is off and
   its output gpnh floated at 4.6 V, so the inverter after it drew 24 uA
   from PVDD at ff_cold and 12 uA at tt, and the test_mode_switcher row
   failed at those corners. A 1 um PMOS holds gpnh at PVDD while the tail is
   off, which gives the inverter the state it had anyway, and the arrays'
   supply then draws 6 to 9 nA in test mode.

Gate oxide across the PVDD rail
   The on-chip PVDD - PGND peaks at 5.64 V at ff_cold (5.5 V supply) on every
   PMOS-array turn-off, and a row on the largest gate-source voltage of every
   driver and power device on a net tied to PVDD or PGND read 5.811 V on the
   track bench and 24.3 V on the modes bench at ff_cold. The first came from
   an interlock gate on VSS whose weakly held input was pushed 0.31 V above
   PVDD, the second from the node between a release detector's two stacked
   sink devices, which floated and spiked at each enable edge. Three
   recorded attempts followed, all at ff_cold. MIM in place of the 250 pF of
   MOS decoupling, pre-drivers on the filtered gate-drive rails and crossing
   rails held 0.4 V inside VDD and VSS for every gate driven across the
   domains gave 5.482 V (track) and 5.590 V (modes), because with the
   switcher off the crossing rails had no offset and a VDD disturbance after
   EN returned put 5.59 V across them. Bleeds on whenever EN is high (a
   120 uA string between the gate-drive rails and 60 uA between the crossing
   rails) gave 5.479 and 5.506 V, the rest being the damper's PMOS gate,
   which an LX edge kicked 0.27 V above PVDD. A stiffer damper gate inverter
   with 0.29 pF to PVDD, the string at 150 uA and off in test mode gave
   5.467 and 5.49996 V, and the rows rail_stress and mode_rail_stress are
   met. In test mode at ff_cold the figure is the 5.5 V supply itself. The
   bleeds raise the quiescent current at tt from 2.37 to 2.54 mA against
   2.6 mA, and the damper's leakage while switching at ff_cold from 23 to
   87 uA.

Gate oxide of the core domain
   The same runs print VDD - VSS on chip, which peaks at 5.506 V on the track
   bench and 5.708 V on the modes bench at ff_cold. The rows core_stress and
   mode_core_stress now read the largest gate-source voltage, and gate-body
   voltage where the body is not the source, of every device on a net joined
   to VDD or VSS that rail_stress does not read. Both are missed. While
   tracking, core_stress reads 5.600 V at ff_cold and is met elsewhere
   (5.093 V at tt). The worst device is the sense cell's TOUT-select gate
   X110, whose series node floats to -0.10 V with TEST low, and NAND edges
   lift the driver's restorer latch nodes 0.05 to 0.08 V past the rails.
   Over the mode changes, mode_core_stress reads 36.07 V at tt and 20.61 V at
   ff_cold. The inner nodes of the bias cell's L 20 pull-up stacks, with
   every device gated by ENB, have no DC path and swing to -19.5 V in the
   simulation at the EN rise. Separately, the linear stage's restart after EN
   hangs for about 90 ns with its cascode bias half on, MP and MN then carry
   127 mA from VDD to VSS together, and the end of that within 3 ns rings
   VDD - VSS to 5.708 V at ff_cold.

   Three recorded attempts followed, at ff_cold unless stated. The upper
   three devices of each bias stack always on, with the linear stage's start
   devices at L 1 instead of 4, gave 18.25 V, because the top node still
   swung to -18 V, and the restart hang only fell from 93 to 77 ns. The
   enable switch at the bottom of each stack, the driver's NAND gates reading
   the restorers through inverters, and MP and MN held off until the cascode
   bias is up gave 5.857 V, but the hold released 120 mA at once and pulled
   VOUT below ground, and mode_rail_stress rose to 5.541 V. The stack switch
   at the bottom with the inverters, without the hold, met every other row
   run (mode_core_stress 5.330 V at tt) but left 5.846 V at ff_cold, raised
   core_stress to 5.679 V through the inverters' own outputs, slowed the
   PMOS turn-off by 1.1 ns, and left the model bench's operating points to
   ngspice's transient fallback. All three were taken out, and both rows stay
   in signoff/pending with the figures of the unchanged circuit. At the top
   of the supply range there is no margin between the oxide limit and the
   supply, so a likely fix is a filtered core rail held below VDD, as the
   gate-drive rails are on PVDD, together with a change to the drawn sense
   cell.

DAC step 16 % above 4 mV
   R_os (res_high_po, W 1.41, L 18, about 4.6 kohm) was sized for a DAC unit
   of 0.88 uA, but the bias cell fed 5.0 uA into the five input units of the
   DAC, so each unit carried 1.0 uA. On the trim bench at tt, with the sense
   cell extracted, the LS offset stepped 4.63 mV a code over the full scale
   and 4.59 to 4.63 mV for each TRIM bit alone. No row read the step, because
   the trim search walks until two codes bracket 40 mV whatever the step.
   The trim bench now reads it at 27 C and holds it to 3.6 to 4.4 mV a code
   at tt. Both shares of the DAC reference in the bias cell (modp and modc)
   were narrowed by the same ratio to give 4.33 uA, so the drift of the DAC
   current times R_os stays as it was (75.9 against 76.9 ppm/K at tt). The
   step is now 3.97 to 4.00 mV a code at tt, and the nominal code 10 gives
   40.4 mV.
   The first widths (W 1.95 and 5.17, 4.34 uA) left two operating points to
   ngspice's transient fallback in the whole sign-off run: the tracking deck
   at ss_cold and the model bench's sweep of the linear stage at VOUT 4 V at
   tt. Of six width pairs within 1 % tried on the tracking deck's operating
   point, three converged, and the former widths with the new trim code
   failed the sweep at VOUT 4 V as well, so both points hang on the
   leakage-defined nodes of section 1.1 rather than on the DAC. W 1.94 and
   5.15 converge on both.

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

Mode-change recovery never ended
   The mode bench first fitted delay and gain over its whole run, which took
   in the collapse of VOUT while EN was low (the gain came out at 1.54), so
   no change ever counted as recovered. The fit now comes from a quiet
   stretch, 1.5 to 2.1 us, before the first change.

Step vectors in a WHEN measure
   ngspice's ``meas ... when`` on a 0/1 vector returned -inf and stopped the
   driver bench's dead-time loop. The bench measures on the array currents
   themselves.

Sense bench steps tripped the other comparator
   In 4 of 30 mismatch samples the falling trips of the two comparators lay
   only 24 mV apart, so the step that releases LS left S 4 mV above the HS
   trip and the switching edge tripped HS early. The following delay measure
   found nothing and the bench failed. Where the trips lie under 40 mV apart
   the steps between them now stop halfway.

Planted driver fault aborts at tt
   The planted fault draws the release detector's reference sink at L 2
   instead of L 20. It raises the release current to 9.3 mA at ff_cold, so
   the interlock_release row fails there, but since the detector's output
   got its hold-off PMOS the patched driver bench stops at tt with a time
   step too small at the very end of its run, after its figures were taken
   (3.6 mA). Moving the stop time by 10 ns and removing the ramps' last
   breakpoint moved the abort with it, and a largest time step of 20 ps
   (the output step) left it in place. The waveforms of the same run are
   quiet over its last 50 ns, so the abort comes from the simulator's last
   step and not from the circuit. A crash is no catch, so the fault stays in
   and was listed in signoff/pending. After the gate-drive rails and
   pre-drivers were reworked against the PVDD rail's stress (section 1.3),
   the patched bench runs at every corner and the fault is caught at
   ff_cold (6.14 mA). The release test has since moved to its own bench,
   where the patched run reads 2.59, 0.71, 2.11 and 6.14 mA at tt, ss_hot,
   ss_cold and ff_cold.

1.5 Layout of the sense cell
----------------------------

Latch-up rule errors in the DAC array
   With guard rings alone, Magic's full rules gave 48 errors (LU.2 and LU.3),
   because the middle columns of each 7 by 7 array lay more than 15 um from a
   tap. Two tap bars across each array, joined to its ring, clear them.

Stale DAC cell redrawn over
   The DAC procedure loaded a sense_dac.mag left in the working folder, the
   generator then named the new devices differently, and a rotation hit the
   old resistor, for 16 DRC errors. The procedure now empties the cell
   before it draws.

Comparator outputs coupled into the inputs
   The first routing put 10 to 17 fF between hs_n and vgn_in and between
   hs_p and vgn. The output spines now keep three grid steps (4.8 um) from
   the input nets, which leaves under 2 fF.

TOUT late on the extracted cell
   The restorers' current-limited edges met about 40 fF of wiring, so las
   rose 11 ns after the comparator switched (3.5 ns on the schematic) and the
   tout row read 0.62 mV at tt against 0.5 mV. Three layout attempts at tt
   gave 0.742 mV (select gates beside the restorer outputs), 0.793 mV (the
   restorers in the load row) and 0.714 mV (the outputs kept off their own
   gates), all within the 0.1 mV noise of the bench's time step. The fix is
   in the circuit: the pull devices carry 60 uA and the amplifier tails
   20 uA.

TOUT edges kicked the HS reference
   With the faster restorers, the HS falling edge at ff_cold read 1.9 mV,
   because hrel ran 6.3 fF against hs_ref and 2.9 fF against the folded node
   hfa. Each TOUT edge pushed ATEST - VREF by 0.7 then -2.5 mV and the
   comparator flipped back. The spines of the TOUT path now keep three grid
   steps from the comparator inputs and folded nodes, which leaves 1.25 fF,
   and the row reads 0.38 to 0.44 mV on the extracted cell at every corner.


1.6 Benches of the comparators and the model
--------------------------------------------

Sense and tout benches at the wrong common mode
   Both benches held the comparator inputs at VGPQ = VDD - 1.1 V and
   VGNQ = 1.0 V, while the linear stage idles at 4.07 and 0.76 V at tt, which
   the model bench found when it read the stage's own levels. Both benches
   now take VGPQ and VGNQ from the linear cell at idle and move VGP and VGN
   around them. At tt the threshold gap barely moved (38.3 to 38.2 mV), but
   the HS delay fell from 15.3 to 10.4 ns and the LS delay from 9.2 to
   7.0 ns on the extracted cell (``signoff sim signoff/akeso.toml sense
   --corner tt``).

NMOS edges hidden by reverse conduction
   With the coil current leaving LX and both gates off, the NMOS channel
   carries about 45 of 100 mA at LX of -0.83 V, so the model bench's 5 mA
   test took the PMOS array's edges for the NMOS array's. The NMOS delays are
   timed in a second run with the coil current entering LX.

Operating points of the macro
   Every DC operating point of the macro needs gmin stepping, and its first
   method sometimes fails before the next one succeeds. The runner of the
   command benches counted that as a failure, so it now takes a failure
   pattern per bench, and the model bench's blocks accept a gmin method that a
   later one replaces. A transient operating point still counts as a failure.

Switching frequency counted the turn-off ring
   The tracking figures counted every rise of the PMOS array's current
   through 5 mA, and at some hard turn-offs the channel current rings back
   above 5 mA for about 0.2 ns while LX leaves the supply. At tt that added 6
   false turn-ons to 15 cycles, so fsw read 10.5 MHz where the switcher ran at
   7.5 MHz. A turn-on now counts only after the array has been off for 2 ns.
   The datasheet's sweep tables were taken again from their saved waveforms
   with the corrected count.

Model's output inductance taken at idle
   The model first held the linear stage's closed-loop output impedance at
   its idle fit of 1.80 ohm + 226 nH, while the measured points (0.11 ohm at
   1 MHz rising to 6.3 ohm at 20 MHz, about 236 nH) fit
   R + sL / (1 + s tau) with tau near 1.8 ns, and the inductance falls to 26
   to 92 nH at 5 to 20 mA of stage current as the class-AB output device
   gains transconductance. With the idle figures the model gave 7.0 MHz,
   64.9 mV and 397 mV of ripple against the transistors' 7.5 MHz, 42.7 mV and
   264 mV at tt. The model bench now fits R, L and tau at seven stage
   currents, and the model reads them against the stage's current.

Model bench stopped in the whole run
   In the whole run at commit 976eefc one of the model bench's comparator
   step runs stopped with a time step too small at its last time point. The
   bench repeats such a run once with Gear integration, but it looked for
   the stop in the error text, which carried ngspice's exit status of 1
   instead, so model_agreement gave no value. The repeat now reads the run's
   log, and the model bench alone at tt on commit 67eea30 met both rows.

Model record at 5.5 V stopped
   ``make model-record`` at 5.5 V (tt process, 27 C) first stopped on a
   negative fit of the linear stage's output resistance, since clamped at
   zero. Its rerun stopped in the PMOS comparator step of the block
   simulations, with a time step too small on the last time point, in the
   trapezoidal run and in its Gear repeat alike. The deck's stop time was
   written in full precision while its S source wrote its last breakpoint to
   six digits, 3 fs earlier, and ngspice cannot take a step that short. The
   model bench now writes each stop exactly as its source writes the last
   breakpoint, and the 5.5 V record runs (0.54 points of efficiency between
   model and transistors). The stop of the model bench in the whole run at
   commit 276ad96 also came at a comparator step's last time point, which
   fits the same cause. The tt figures are unchanged (1.28 points).

Planted gate-edge fault aborts at ss_cold
   The first fault planted on the switches bench drew the last GP pull-down
   with W 8 (one finger) in place of 96. Its patched run failed gate_edge at
   tt and ff_cold (11.2 and 9.0 ns) but stopped at ss_cold with a time step
   too small (2.5e-22 s) at 310 ns, the corner of the LX source's ramp, and
   with Gear integration it stopped at ff_cold instead. The product's run
   finishes at every corner in both methods. The fault stayed in, listed in
   signoff/pending, beside the NMOS chain's last pull-up drawn short (W 10 in
   place of 140), which is caught at every corner (10.5 to 17.6 ns). After
   the rework of the gate-drive rails the first fault runs at every corner
   too and is caught there (8.8 to 14.1 ns).

CI over its 30 minutes
   The whole CI run took 45 minutes on 8 cores. The driver bench held the
   main driver, two slow-ramp copies for the release test and two Ron copies
   in one 1.8 us run, and its 20 ps print step also capped ngspice's largest
   step, so it took 280 to 360 s a corner and the release fault reran it
   whole at four corners. The release test is now its own bench, the Ron
   copies are gone (the switches bench holds those rows), and the decks take
   their largest step from accuracy: 200 ps in the driver bench and 500 ps in
   the release bench, together 30 s a corner. A 1 ns step met the tolerance
   on the clean release bench but read the planted sink fault 7 % low at tt.
   The sense, tout and trim benches, run 34 times each with the mismatch
   samples, had the same cap. The sense bench now takes 10 ns in its slow
   sweep and 1 ns in its steps, since ngspice shortens the step at each edge
   anyway, and reads every trip within 0.01 mV and every delay within 0.1 ns
   of the old bench, for 61 to 68 % less time.

Trim tester paid for an operating point on every ramp
   Each of the trim bench's six ramps started the macro from an operating
   point, on which gmin and source stepping failed on two of six ramps at tt
   and cost 16 s before ngspice's transient fallback converged, and then
   settled for 1.5 us. The tester now keeps the part powered between ramps
   (each ramp starts from the node voltages the last one ended on), settles
   0.3 us after each change of code or TSEL, and fails the run if the bias
   current at a ramp's start differs from its end by more than 0.1 %. Ramps
   from zero try Newton and gmin stepping, then a transient from a clean
   start. Nodesets from the last ramp did not work (Newton failed after a
   code change, and the transient then stopped at the driver's allowb node).
   At 27 C the corner's LS check reuses the search's ramp at the chosen
   code. The bench is 41 to 49 % faster at tt and 19 to 38 % on a mismatch
   sample. Every offset stays within 0.01 mV of the old bench and the
   hysteresis within 0.03 mV.

Release figure hangs on the operating point at ss_cold
   With the release test on its own bench, release_current_ma at ss_cold
   read 0.296 mA against 0.241 mA in the combined deck, at every time step
   tried. The operating point of the driver's allow node differs by 3.2 mV
   between the two decks, which moves the detector's edge by 0.42 ns, and at
   ss_cold the release then falls inside that copy's own GN turn-on, where
   the PMOS array's current swings by about 20 %. The figure stays far under
   its 5 mA limit, and the cause is not changed.

Sense curve at the envelope's ends
   The model bench first swept the linear stage's current at VOUT 1 and 4 V
   in the same five pieces as at 2.5 V. The fresh operating point of the
   piece near idle at VOUT 4 V fell back to ngspice's transient one at tt,
   which the bench counts as a failure. Each end is now one sweep of 41
   points over plus or minus 20 mA, whose points after the first start from
   their neighbour. S at idle then reads 36 to 69 mV lower at VOUT 1 and 4 V
   than at 2.5 V, while the four trips on S move by microvolts, so the model
   takes S against VOUT from a table and the trips as they are.

2. Budgets not met
==================

The design meets its rows with some of the architecture's block budgets and
some expected figures missed. They are listed here because they narrow the
margins of later work. The track figures come from the whole sign-off run of
CI with the sense cell extracted.

.. list-table::
   :header-rows: 1

   * - Budget or expected figure
     - Figure
     - Run
   * - LS random offset under 4 mV sigma
     - 7.56 mV at code 10 with the bias cell's own mismatch in the DAC
       current (30 samples); the trimmed offset holds over 30 samples
     - sense bench at tt, schematic
   * - comparator delay 5 ns at 20 mV overdrive
     - HS 7.7 to 13.2 ns and LS 5.1 to 9.1 ns on the extracted cell over
       the four corners, at the linear stage's own common mode
     - sense bench, whole run at commit 976eefc
   * - BGOOD at 80 % of the final bias current
     - 67 to 76 % on a 100 us supply ramp, where BGOOD watches the Vgs/R leg
     - startup bench, schematic, locked and crossed corners
   * - start-up without overshoot
     - up to 2.41 times the final current at ff_cold_rc_high (10 us ramp)
     - startup bench, schematic, crossed corner
   * - average switching frequency 6 to 12 MHz
     - 5.0 MHz at ss_hot to 12.0 MHz at ff_cold, counting a turn-on only
       after 2 ns off
     - track bench, whole run at commit 976eefc
   * - output ripple under 200 mV peak to peak after the supply repairs
     - 268, 337, 203 and 180 mV at tt, ss_hot, ss_cold and ff_cold. The VDD
       ring is down to 7 to 12 mV, and what remains is the switching ripple
       through the linear stage, which grows with the loop delay
     - track bench, whole run at commit 976eefc
   * - tracking error under 45 mV at every corner (the row is 60 mV)
     - 53.5 mV at ss_hot, 43.2 mV at tt
     - track bench, whole run at commit 976eefc
   * - PVDD decoupling of about 0.1 mm2
     - about 0.34 mm2 with the gate-drive rail filters and the VDD
       decoupling, 0.25 mm2 of it MIM on PVDD
     - estimate from the capacitor sizes in the power and driver cells


3. Crossed corners and mismatch
===============================

3.1 Crossed corners
-------------------

Each block's own bench was run once outside CI at the crossings that the
specification's ranges allow, with the corners below (``make crossings``,
configuration benches/crossings.toml).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_hv
     - ss
     - 5.5 V
     - -40 C
     - typical
   * - ff_hot_lv
     - ff
     - 4.5 V
     - 85 C
     - typical
   * - ss_hot_rc_low
     - ss
     - 4.5 V
     - 85 C
     - low
   * - ff_cold_rc_high
     - ff
     - 5.5 V
     - -40 C
     - high
   * - sf_lv, fs_lv
     - sf, fs
     - 4.5 V
     - 27 C
     - typical

The table below gives the figures that the rows read, in the order of the
corners above. The bias, start-up and linear figures come from
``signoff sim benches/crossings.toml bias startup linear -j 1 --corner
ss_cold_hv,ff_hot_lv,ss_hot_rc_low,ff_cold_rc_high`` on the schematic. The
sense and tout figures come from the same command for those benches at all
six corners, with the sense cell extracted from its final layout, and the
driver figures from the driver bench on the final driver schematic, which
then also held the release test (now the release bench, which ``make
crossings`` runs too; it was not rerun at the crossings).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Values
   * - start-up (us)
     - at most 5
     - 0.88, 1.01, 1.10, 0.83
   * - DAC drift (ppm/K)
     - at most 1000
     - 43, 54, 47, 27
   * - linear bandwidth (MHz)
     - at least 8
     - 21.4, 12.4, 15.6, 15.8
   * - linear phase margin (deg)
     - at least 50
     - 72.7, 72.6, 70.0, 75.3
   * - linear-only headroom (V)
     - at least 3.98
     - 3.9990, 3.9973, 3.9977, 3.9986
   * - threshold gap (mV)
     - at least 0
     - 41.1, 37.9, 40.6, 39.7, 35.4, 39.5
   * - hand-over overlap (ns)
     - at most 0
     - 0 at every crossing
   * - TOUT trip error (mV)
     - at most 0.5
     - 0.40, 0.45, 0.40, 0.46, 0.44, 0.42
   * - interlock overlap (ns)
     - at most 0
     - 0 at every crossing
   * - current at each release (mA)
     - at most 5
     - 0.97, 0.42, 0.25, 2.01, 0.38, 0.37

No block stopped working and no row was missed at a crossing, so none of them
became a row of its own. Two block budgets moved: the bias current overshoots
2.41 times its final value at ff_cold_rc_high on the 10 us ramp, and BGOOD
rises at 67 % of the final current at ff_hot_lv on the 100 us ramp. The
comparator delays on the extracted cell reach 17.0 ns (HS) and 10.0 ns (LS)
at ff_hot_lv.

3.2 Mismatch
------------

The sense bench (bias cell, both comparators, driver and arrays) ran over 30
fixed-seed samples at tt before the final sizing of the TOUT restorers, on the
schematic (``signoff sim signoff/akeso.toml sense --corner tt --samples 30``).
The threshold gap was 21.4 mV at its smallest and no sample left both arrays
conducting. The HS trip centre has a sigma of 6.38 mV and the LS trip centre,
at code 10, 7.56 mV, which includes the bias cell's own mismatch in the DAC
current. The rows threshold_order_mismatch and handover_mismatch hold the
final circuit to the same in every CI run.

3.3 Forced HS offset
--------------------

The track bench ran at tt with the HS offset forced to 3 sigma either way, by
a threshold shift of 21.8 mV on one device of the HS VGN pair (Xhm4), set from
the bench with ngspice's alter (``make crossings``, benches track_hs_high and
track_hs_low, schematic sense cell). A 10 mV shift there moves the HS trip
centre by 8.8 mV, so the runs stand for +19.1 and -19.1 mV. The table below
gives their figures. They were run before the final sizing of the TOUT
restorers, which sit outside the switching loop.

.. list-table::
   :header-rows: 1

   * - Figure
     - HS +19.1 mV
     - HS -19.1 mV
   * - overlap with LX between the rails (ns)
     - 0
     - 0
   * - shortest dead time (ns)
     - 0.135
     - 0.138
   * - body-diode share (%)
     - 5.9
     - 9.3
   * - efficiency (%)
     - 85.7
     - 84.7
   * - tracking error (mV)
     - 42.5
     - 43.8
