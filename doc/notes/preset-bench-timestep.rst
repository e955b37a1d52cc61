Time step collapse in the preset bench
======================================

The preset deck stopped with ``Timestep too small`` on node ``preset1`` at
tt and ff, 20 to 40 ps after a code edge, most often at the release after
200 ns of code 10. A 2 ps maximum step or gear integration got past some of
the edges but not all, and a tighter ``chgtol`` moved the failure to another
edge. The largest change in the last accepted step was on ``holdb``, the
output of the inverter that stands in for the pfd's hold input, which had no
capacitance besides its devices. With the 0.15 fF wire load that every
internal net carries, the deck runs to its end with trapezoidal integration
and a 10 ps maximum step at tt, ss and ff. A short deck that holds code 10
for 200 ns and then releases reproduced the failure in 30 s and passes with
the load.
