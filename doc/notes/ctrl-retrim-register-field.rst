Repeat strobe read as a register field
======================================

Case
----

With the first register block of TRIM, five datasheet tests failed with
"talring_regs.sv: not read back: INJ.retrim" (pytest tests/test_datasheet.py
at the controller commit a688e3f).

Cause
-----

The strobe that repeats TRIM was written as ``retrim <= reg_wdata[0]`` in the
INJ register's write branch. The datasheet reads every assignment from
reg_wdata in the write case as a register field, and a field that the read
mux does not return stops the datasheet.

Fix
---

The strobe is set by ``if (reg_wdata[0]) retrim <= 1'b1;``, which is the same
logic, since retrim is cleared on every other cycle. The datasheet then
reads INJ as target force, target and enable (commit 816ed13).
