Cost of the buffer bench
========================

Case
----

The buffer bench took 14 to 18 CPU minutes a corner, against about 3
planned. With the analog as now merged, the rings of a seeded sample started
from rest only after about 1 ns, and at 1.7 ns the duty of single periods
still moved by 0.3 to 1 % a period in seed 1 at tt, so every deck would have
run again to 2.3 ns.

Cause
-----

A transient of eight samples is limited by its 3 ps maximum step over the
whole run, so its cost follows the simulated time. More than half of that
time went into starting each ring from its operating point and into the
periods after the start.

Fix
---

The nominal sample now runs once from rest, and every node of it at a point
where both clocks are at whole levels becomes the running state. Each seeded
deck holds every node of every sample at that state through its operating
point with ``.ic`` and without ``uic``, so the operating point gives the
device charges and internal nodes that go with those voltages and the rings
swing from the first time point. The bias nodes then settle to the sample's
own offsets within about 0.45 ns, and the duty is taken from 0.45 to 1.05 ns.
The decks use KLU, which cut the nominal run from about 12 to about 8 CPU
seconds with the same duty to nine digits.

Other ways were tried on seed 1 at tt and dropped.

- Holding only the switching nodes and leaving the bias nodes free, or
  giving them only as ``.nodeset``, sent the operating point of eight samples
  into dynamic gmin stepping after a singular matrix at an internal node,
  and it had not finished after 160 CPU seconds. Holding every node converges in
  6.5 s.
- A maximum step of 6 ps cost 125 CPU seconds a simulated nanosecond
  against 94 at 3 ps, because each point took more Newton iterations, and it
  moved the duty of single periods by up to 0.8 %. Both runs held the
  stand-in divider by the mistake below.
- The operating point finds the gates of the held-off injection devices
  singular without ``.option rshunt=1e9``, so the running decks carry it
  through the transient. It draws at most 0.7 nA from a node.

The stand-in divider of the operating point run must be left out of a deck
that holds the real divider's nodes. ngspice keeps the first definition of a
subcircuit, so a deck with both ran the stand-in and ignored the ``.ic`` of
every divider node with a warning only.

The bench still holds two dividers a sample, 224 of its 482 devices, as the
real loads. No run has shown that the input stage of cell 0 alone gives the
same duty. The duty of single periods moves by up to 0.2 % from one period
to the next, as a load that changes with the divider's state would make it,
but no run has separated the divider's share.

On the ring with stacked sources the seeded decks end two periods after the
first rising edges, at about 0.54 ns, and measure from 0.05 ns, which moved
no figure by more than 0.03 points (ci-cpu-time.rst, Buffer bench on the
stacked-source ring).
