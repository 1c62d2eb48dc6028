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
