Raw file of a run that was cut off
==================================

A 200 ns R-C transient was killed 1.5 s into its run, and ``read_raw`` then
failed with a bare ``ValueError: subsection not found`` instead of a
simulation error. ngspice writes ``No. Points: 0`` into the header when it
starts a batch run and patches the real count only when the run ends, which is
why the count field is padded with spaces. The old reader took the zero at its
word, read no values and then parsed the binary data as the next header.

``read_raw`` now raises ``SimulationError`` for a plot that claims no points,
for data left over after a plot that does not start a new plot with
``Title:``, for a header cut short and for a garbled header or ASCII value.
``tests/test_spice.py`` reproduces each case on raw files that ngspice writes
for an R-C deck.
