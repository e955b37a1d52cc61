Mismatch seed of an ngspice deck
================================

Case
----

A deck that set ``.option seed=N`` after the corner header drew the same
threshold offsets for every N.

Cause
-----

The corner header already carries ``.option seed=1``. ngspice warns
``Multiple 'option seed=val|random' found!`` and keeps the first, and a
``set rndseed`` in the start-up file is overridden by the option as well.

Fix
---

The injection bench writes a copy of the header with its seed line replaced
for each seed and includes the copy in place of the header. Two decks with
seed 5 gave the same draw and seed 9 a different one, on a resistor pair with
an agauss value, and the seeded ring pairs of the bench differ seed to seed.
Every instance in a deck draws its own offsets, so the rings of one pair are
independent.
