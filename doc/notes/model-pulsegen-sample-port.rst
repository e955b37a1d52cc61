Model bench decks after the sample clock was added
==================================================

Case
----

Once the ring runs passed, the model bench stopped at the vtoi pole run:
"Too few parameters for subcircuit type pulsegen".

Cause
-----

The pulse generator gained the track sample clock ``smp`` as an output
before ``vdd``, and the pole run and the ring B run still placed it with the
old ports. The ring B run also clocked the track flop from ``inj``.

Fix
---

Both decks place ``pulsegen`` with ``smp``, load it with 1 fF and its wire,
and the ring B run's track flop samples on ``smp`` as in the top.
