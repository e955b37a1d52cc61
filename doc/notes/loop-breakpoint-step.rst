Time step collapse at a reference edge
======================================

The behavioural loop deck stopped at 17.09 ns with ``Timestep too small``, on
the branch of the reference source, when the reference was fed through a kit
inverter and the maximum step was 2 ps. With the source wired straight to the
detector, or with a 1 ps step, the run finished.

The ring model is smooth, so ngspice ran at the maximum step and summed 2 ps
steps up to a time 1e-21 s short of the edge's breakpoint. The step left to
reach the breakpoint was then far below the minimum, and the run gave up.

The loop decks set ``.option minbreak=1e-15``, the least interval that ngspice
keeps between breakpoints. The same deck then ran to 30 ns with 2 ps steps.
