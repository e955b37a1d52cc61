Time step collapse in the preset bench
======================================

The preset deck stopped with ``Timestep too small`` on node ``preset1`` at
ff, 20 to 40 ps after a code edge, once en and enb had 8-fin drivers for the
1300 fins of switch gate. A 2 ps maximum step, gear integration, or 50 ps
code edges each got past the first edge, but only the 2 ps step finished the
run, in four minutes. The en and enb drivers were cut to two fins, since the
switches need no speed, and the deck then runs to its end with a 10 ps
maximum step and 15 ps code edges in about a minute at each corner.
