Up and down currents under mismatch
===================================

The first seeded cp runs gave up to 33 % between up and down on 16 seeds.
That bench swept one pump that sourced and another that sank, so each seed
compared the up legs of one pump with the down legs of a second pump with
offsets of its own. The replica loop only ties the down legs of a pump to
its own up legs, so the figure was not the pump's.

With both currents taken from the same pump, the replica design scaled to
the 2.5 uA unit (four-high stacks of one fin a unit) still gave 26 % on the
worst of 16 seeds at tt and 12 % on the mean. Mismatch on one group of
devices at a time, 8 seeds each, gave these mean worst differences over
0.25 to 0.75 vdd and trims 0, 3 and 7, of which 1.5 % is the nominal
difference:

.. list-table::
   :header-rows: 1

   * - Devices with mismatch
     - Mean, %
     - Worst, %
   * - up legs
     - 4.3
     - 6.2
   * - down legs
     - 5.5
     - 10.3
   * - replica up leg
     - 2.2
     - 4.3
   * - replica down leg
     - 4.5
     - 8.3
   * - replica amplifier (2-fin pair)
     - 4.9
     - 13.5
   * - steering switches
     - 1.5
     - 1.6

The legs and the replica run near the bias unit's current density, so the
spread falls only with gate area, which at a fixed current grows as the
square of the stack height. Meeting 5 % on 64 seeds needed about five times
less spread, that is stacks of some twenty devices in every leg and in the
replica.

The replica legs were removed instead. The idle up and down currents now
meet at the dump node, whose voltage the amplifier holds at vctrl through
ng, so the down legs are set against the up legs themselves and the leg
offsets drop out (note Balance loop of the pump). The same pump gives at
most 4.1 % on 64 seeds at every corner.
