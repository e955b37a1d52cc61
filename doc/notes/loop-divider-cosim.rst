Behavioural divider lost ring edges under d_cosim
=================================================

The first behavioural divider was an Icarus Verilog counter in ``d_cosim``,
between an ``adc_bridge`` and a ``dac_bridge``. Alone, with a 5 GHz pulse source
and 1 ps steps, it divided by exactly 20. Inside the behavioural replica loop at
tt, with the ring model as its clock and a 2 ps maximum step, the divider period
read 19 ring periods in 4 of the first 14 divider cycles, and the loop pumped
vctrl to 0.19 V without locking.

The Verilog simulation only moves forward, while ngspice rejects and retries
time points around every edge, so the most likely cause is a clock event that
the counter saw on a rejected step and then saw again. No trace of the
d_cosim internals was taken.

The divider model now uses one native ``d_fdiv`` counter for each ratio from
14 to 24, selected by the ratio code with ``d_and`` and ``d_or``. XSPICE event
models are rolled back with the analog step. With ``d_fdiv`` every divider
period of the same run was 20 ring periods, and the loop locked.
