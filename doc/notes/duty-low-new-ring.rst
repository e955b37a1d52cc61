Output duty on the ring with stacked sources
============================================

Case
----

In the clean-clone run at commit f7d3785 the buffer bench gave duty_min_pct
46.60 % at ss against 47 % (47.66 % at tt, 48.25 % at ff) over 64 seeds. With
the former ring it was 48.03 % at ss in the run at 21fc19e.

Cause
-----

Not found yet. The ring sources are now stacks of eight and the latch is a
quarter of its former strength, and the buffer has not been retuned for the
ring's swing and edges since. No run has yet split the duty between the ring
and the buffer.

Status
------

Open, listed as duty_low after one attempt.
