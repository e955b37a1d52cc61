Committed model parameters after the buffer retune
==================================================

Case
----

After the output buffer's tail, mirrors and driver were enlarged, the model
bench at commit 486a44f printed params_gap_pct = 1.03 % at ss against the
0.5 % of the params_file row (0.32 % at tt, 0.20 % at ff). The largest
departures were ring A's gain in the top bands, kv_30 1.070 against
1.081 GHz/V at ss, and inj_shift at tt.

Cause
-----

The model bench's ring runs load ring A with its real buffer, whose
operating point moved with the larger tail, and the gain of the top bands
comes from the power law fitted through bands 0 to 31, which carries the
small change at band 31 furthest. The committed files in model/params were
those of commit 67b750c, fitted with the former buffer.

Fix
---

The files were renewed from the same runs at commit 5f213ac, as
``make params`` does, and the clean-clone run at 052012c gave 0 at every
corner. The loop bench reads these files, so the row holds them to each
circuit change.
