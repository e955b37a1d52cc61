Two seed options in one deck
============================

A deck with two ``.option seed=`` lines draws its mismatch from the first.
Three cells with seeded offsets gave the same three currents with a later
line of seed 5 and seed 7 after ``.option seed=1``, and different currents
when the seed line stood alone. The corner header that signoff hands a
command bench carries ``.option seed=1``, so a bench that includes it first
and sets its own seed afterwards would run every sample with seed 1.

The buffer bench writes its own ``.option seed=`` ahead of the header, and
ngspice then warns of multiple seed options and keeps the bench's. A seed
repeats: the cp bench runs seed 1 twice and gets the same charges to the
last digit.
