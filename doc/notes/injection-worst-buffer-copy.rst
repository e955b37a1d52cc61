Worst-duty buffer on a copy of ring B's outputs
===============================================

Case
----

The injection bench ran the slow side at N = 20 twice: once with the nominal
buffer on ring B and once with the buffer seed of the lowest duty in its
place, each a locked deck of eight reference periods at a 3 ps step (about 11,300
time points at tt). The second deck repeated the first in every device but
the buffer, and it was one of the seven locked decks of a corner, which take
about half of the bench's ngspice time (doc/notes/ci-cpu-time.rst).

Cause
-----

The worst buffer's count, walk and narrowest high and low need only ring B's
outputs. Ring B sees the buffer through the gate load of its input pair, and
a seed changes that load by its threshold offsets alone.

Fix
---

The worst buffer now rides in the nominal slow deck. Two voltage-controlled
sources of gain 1 copy ring B's outp and outn into it, so it loads ring B
with nothing, and its output carries the 5 fF and the wire load of clkout.
Ring B carries the nominal buffer for both counts. Each share of the bound
(0.95, 0.85, 0.75) runs once for both buffers, and the next share further in
runs while either of them has not held yet, so each keeps the runs that it
would make alone. The worst buffer's rows keep their place in the printed
table of locked runs, and ``lock_slow_pct`` is still the smaller of the two
buffers' bounds.

Evidence
--------

``signoff sim signoff/talring.toml injection --corner CORNER``, schematic,
before (commit 204120b) and after (the bench of this change on the same
cells). At tt the two runs followed each other with TALRING_WORKERS=2. At ss
they ran side by side with TALRING_WORKERS=1 each, so that both saw the same
load on the machine.

.. list-table:: Locked runs at N = 20, slow side, before / after
   :header-rows: 1

   * - Run
     - Figure
     - tt
     - ss
   * - nominal buffer, 0.95 of the bound
     - count, walk (ps), high (ps), low (ps)
     - 160 / 160, 0.004 / 0.001, 29.2 / 29.1, 76.4 / 76.4
     - 160 / 160, 0.002 / 0.002, 36.9 / 36.9, 66.2 / 66.2
   * - worst buffer (seed 23 at both corners)
     - count, walk (ps), high (ps), low (ps)
     - 160 / 160, 0.002 / 0.001, 26.9 / 26.8, 79.2 / 79.2
     - 160 / 160, 0.002 / 0.002, 33.4 / 33.3, 70.3 / 70.3

Every figure that the bench prints as ``name = value``, cpu_s aside, came out
the same to the printed digit at both corners, lock_range_pct 2.158 % at tt and 2.125 %
at ss among them. The walk and the narrowest high moved by at most 0.003 ps
and 0.1 ps, which is the time step control now seeing the copied buffer's
nodes too.

.. list-table:: Injection bench CPU, before / after
   :header-rows: 1

   * - Corner
     - cpu_s
     - locked decks
   * - tt
     - 709.3 / 694.5
     - 7 / 6
   * - ss
     - 730.9 / 666.5
     - 7 / 6

The two runs at ss, which shared the machine's load, put the cut at 8.8 %
of the bench. The two runs at tt did not share it, and the same deck took
36.3 s in one and 108.0 s in the other (transfer_n24, 7,369 time points in
both, ngspice's reported analysis time), so their cpu_s shows the load more than the cut.
Counted in work, the change drops one locked deck of seven and adds a buffer
of 23 devices and two sources to one deck of about 240 devices. In the second
run at tt the slow deck at N = 20 with the copied buffer took 62.8 s against
61.2 s for the fast deck of the same length, and the locked decks at ss took
441 s of analysis time against 507 s.
