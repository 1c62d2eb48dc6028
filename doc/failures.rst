==========================
akeso-tracker design notes
==========================

1. Design failures
==================

Each failure met while the design was built is kept below with its cause and
its fix, in the order they were met. Figures come from schematic simulations
unless a note says otherwise.
