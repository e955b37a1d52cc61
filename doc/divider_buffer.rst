Divider and output buffer
=========================

Divider
-------

The divider is a chain of four true single-phase 2/3 cells. Cell 0 runs from
``clk`` and each later cell from the output ``p`` of the cell before it. Each
cell has a toggle flop and a swallow flop. The swallow flop of cell k goes high
for one of its clock cycles when ``p`` of cells k to 3 are all high, and when
ratio bit k is set it holds the toggle flop low for that cycle, so cell k
divides by three once each output period. The period is then
16 + ratio[3:0] clock cycles. A low ratio4 holds cell 3 high, which leaves
8 + ratio[2:0] for ratios 14 and 15, so the ratio bits are used as they come
from the register.

The swallow flop of cell 0 fires once a period at every ratio, and its output
inverter drives ``div``. The rising edge of ``div`` is therefore one flop and
one inverter after a rising edge of ``clk``, the same at every ratio, and
``div`` stays high for one clock cycle.

In every nMOS stack the ratio bit sits next to the dynamic node and the input
that moves while the clock is high sits next to vss. The reverse order let a
stack node that a low ratio bit cut off share its charge into a low dynamic
node late in a long clock phase.

The flops hold dynamic nodes with the clock at either level, so the divider
has no DC operating point of its own. Decks that hold it start the transient
with ``uic`` or set ``.option rshunt=1e10``.

.. list-table::
   :header-rows: 1

   * - Devices
     - Fins
     - Reason
   * - every flop and gate of the four cells
     - 2
     - ratios 15 and 23 still divide correctly at 9 GHz at ss, 1.3 times the 7 GHz target
   * - ``div`` inverter
     - 3
     - drives the detector input and 1 fF of wire

The divider has 112 device instances.

Buffer
------

The ring outputs swing from vss to vring, about 0.35 to 0.4 V at 5 GHz, so the
buffer input pair is pMOS, with its tail device turned fully on from vss
because no bias line reaches the buffer. Each device of the pair is split
between two nMOS current mirrors. Mirror A gives ``oa`` in phase with ``inp``
and mirror B gives ``ob`` in phase with ``inn``, and the two have alike rising
and falling edges. A restoring inverter follows each mirror, the two inverter
outputs are tied by a cross-coupled pair of half their size, and the driver
takes ``ya``. The output duty cycle thus follows the crossing of ``inp`` and
``inn`` rather than any one threshold, over vring of 0.35 to 0.55 V.

.. list-table::
   :header-rows: 1

   * - Devices
     - Fins
     - Reason
   * - tail
     - 16
     - fast mirror nodes, which lower the duty spread of every threshold after them
   * - pair, four halves
     - 8 each
     - input offset against an input load near that of an 8-fin inverter
   * - mirrors, each device a stack of two
     - 8 each
     - the stack and the area lower the mirror share of the duty spread
   * - restoring inverters
     - 4
     - fast edges into the driver, which cuts the driver share of the spread
   * - cross-coupled pair
     - 2
     - half the restoring inverters, so it never holds a state
   * - driver
     - 10 pMOS, 8 nMOS
     - equal rise and fall into ring B's 5 fF, 1 fF of wire and divider

The buffer has 23 device instances.

Benches
-------

``make bench BLOCK=divider CORNER=ss`` and ``make bench BLOCK=buffer
CORNER=ss`` run ``benches/blocks/run_block.py`` on the decks in
``benches/blocks/``. The corners are those of the sign-off configuration, with
all wire loads at 1x, and ``ss_cold``, ``ff_hot``, ``ss_cold_rc`` and
``ff_hot_rc`` give the crossings.
``--ratios`` limits the divider ratios and ``--seeds`` the buffer seeds.

The divider bench drives ``clk`` from a pulse source with 15 ps edges through
a 4-fin and an 8-fin kit inverter, with 1 fF of wire, and loads ``div`` with
1 fF and the 3-fin input of the detector. For every ratio at 7 GHz and at
3.2 GHz it counts the rising edges of ``div`` over four output periods after
two periods of settling, and checks that every spacing is exactly the ratio in
clock cycles. A run at 5 GHz and ratio 20 gives the supply current and the
charge that ``clk`` takes on a rising edge.

The buffer bench first feeds the buffer from trapezoids of 0 to vring with
35 ps edges behind 100 ohm, at 5 GHz and vring of 0.35, 0.45 and 0.55 V, which
gives the duty cycle over the vring range and the input capacitance (charge
into ``inp`` over a rising edge, over vring). It then runs both rings with
their buffers at vctrl of 0.50 vdd, in the band that puts ring B nearest
5 GHz. Ring B's buffer drives 5 fF and 1 fF of wire, and ring A's drives the
divider clock pin as a capacitor of the charge measured by the divider bench.
One nominal run is followed by 64 runs with ``mismatch=1`` and seeds 1 to 64,
which vary every device of the rings and the buffers. The duty cycle is taken
at vdd/2 over 2.5 ns after 2.5 ns of settling.

The sign-off bench ``buffer`` (``benches/buffer.py``, run by ``signoff sim
signoff/talring.toml buffer --corner CORNER``) holds each buffer on its real
loads. A sample is the bias block, vtoi, ring A and ring B, each ring with
its own buffer. Ring A's buffer drives a divider at ratio 20, ring B's drives
5 fF on clkout and a second divider, the same subcircuit, and the track flop
sits on ring B's outp. Every net between blocks carries 1 fF of wire, vctrl
is held at 0.50 vdd, vmid comes from two 1 Mohm resistors scaled by rscale,
and the band, ratio and pulse inputs are static levels. The band that puts
ring B nearest 5 GHz is searched with nominal devices, as in the block bench.
The 64 samples run as 8 decks of 8 with ngspice seeds 1 to 8, and every
instance draws its own offset on every device, 20 mV over the square root of
its fins. The deck gives its own seed ahead of the corner header, because
ngspice keeps the first seed option (note Two seed options in one deck).
The nominal sample of each band tried runs from its operating point, with
the dividers from zero, to 1.2 ns. Its rings swing from the first period,
its frequency is taken from 0.4 ns and its duty from 0.6 ns. Every node of
the chosen band's sample at the last point past 0.6 ns where both clocks are
at whole levels and neither rises for at least 0.1 ns becomes the running
state. Every seeded sample is held at that state through its own operating
point with ``.ic``, so that its rings, buffers and dividers swing from the
first time point, and the duty cycle at vdd/2 is taken over the two whole
periods that follow 0.05 ns. Each seeded deck ends two periods of the
slower nominal ring, with 4 % more for slower samples, after the later of
the first rising edges, at about 0.54 ns. A deck in which a clock has fewer
than two whole periods, or the duty of single periods spreads by more than
0.3 %, runs again to 2.3 ns and is measured from 1.0 ns. The bias nodes
start at the nominal values too and settle to each sample's own offsets
over about 0.45 ns, which moved no duty figure by more than 0.03 points
(note Cost of the buffer bench, doc/notes/ci-cpu-time.rst). The decks use
the KLU solver. The bench prints duty_min_pct and duty_max_pct
over both buffers of every sample, and cpu_s, the CPU time of its ngspice
runs.

The running start was compared with the start from rest on seed 1 at tt on
commit 791f964, eight samples and 16 clocks, the bench's first deck. Both decks
ran with the same seeds and KLU, the start from rest to 2.3 ns and the
running start to 1.25 ns.

.. list-table:: Duty of seed 1 at tt, start from rest against running start
   :header-rows: 1

   * - Window of the running start
     - Window of the start from rest
     - Largest difference
     - Mean difference, running less other
   * - 0.45 to 1.05 ns (the bench then)
     - 1.6 to 2.3 ns
     - 0.107 %
     - -0.048 %
   * - 0.45 to 1.05 ns (the bench then)
     - 1.4 to 2.3 ns
     - 0.094 %
     - -0.060 %
   * - 0.45 to 1.05 ns (the bench then)
     - 0.7 to 1.25 ns, running start
     - 0.034 %
     - +0.007 %

Fifteen of the 16 clocks agree within 0.1 %, and one is 0.107 % lower. The
duty of single periods moves by up to 0.2 % from one period to the next, so
a mean of two periods and one of three or four differ by about half that.
In most clocks the start from rest still comes down by a few hundredths of a
percent a period at 2.3 ns, so its figures lean high. The bench's lowest and
highest duty in this deck, 48.95 % and 50.91 %, are within 0.11 % of those
of the start from rest, 49.06 % and 50.95 %.

Results
-------

All figures are from schematic simulation with wire loads. The divider table
and the first two buffer tables come from the block benches, the third from
the sign-off bench at commit 791f964, on the former ring and buffer, and the
last from the sign-off bench at commit cd80d12. The two block bench tables that follow
the divider and the crossings are those of the former buffer, before the
16-fin tail, the 8-fin mirrors and the 10-fin driver pull-up. The table
after them is the block bench on the present buffer, run without seeds.

.. list-table:: Divider
   :header-rows: 1

   * - Corner
     - Ratios 14 to 24 at 7 GHz
     - Ratios 14 to 24 at 3.2 GHz
     - clk to div
     - Supply at 5 GHz
     - clk input
   * - tt
     - all exact
     - all exact
     - 14.5 ps
     - 17.2 uA
     - 1.71 fF
   * - ss
     - all exact
     - all exact
     - 19.3 ps
     - 15.7 uA
     - 1.62 fF
   * - ff
     - all exact
     - all exact
     - 11.8 ps
     - 20.0 uA
     - 1.83 fF

The clock to ``div`` delay moves by less than 0.05 ps from ratio to ratio at a
corner.

.. list-table:: Buffer on stand-in edges at 5 GHz
   :header-rows: 1

   * - Corner
     - Duty at vring 0.35 V
     - 0.45 V
     - 0.55 V
     - Input capacitance
   * - tt
     - 50.00 %
     - 49.74 %
     - 49.80 %
     - 1.16 fF
   * - ss
     - 49.66 %
     - 49.42 %
     - 49.50 %
     - 0.99 fF
   * - ff
     - 50.23 %
     - 49.93 %
     - 49.88 %
     - 1.40 fF

.. list-table:: Buffer on the rings
   :header-rows: 1

   * - Corner
     - Ring B frequency
     - Nominal duty, ring A and B
     - Duty over 64 seeds
     - Sigma
     - Supply, ring B
   * - tt
     - 4.98 GHz (band 10)
     - 50.37 %, 50.13 %
     - 49.05 to 51.82 %
     - 0.53 %
     - 127.6 uA
   * - ss
     - 5.05 GHz (band 16)
     - 50.31 %, 49.69 %
     - 48.39 to 51.77 %
     - 0.61 %
     - 93.5 uA
   * - ff
     - 5.07 GHz (band 9)
     - 50.56 %, 50.47 %
     - 49.36 to 51.59 %
     - 0.48 %
     - 185.4 uA

.. list-table:: Present buffer, block bench without seeds, commit cd80d12
   :header-rows: 1

   * - Corner
     - Duty on stand-in edges, vring 0.35 / 0.45 / 0.55 V
     - Input capacitance
     - Ring B frequency
     - Nominal duty, ring A and B
     - Supply, ring B
   * - tt
     - 50.57 / 50.49 / 50.54 %
     - 1.16 fF
     - 5.01 GHz (band 8)
     - 50.16 %, 50.32 %
     - 184.3 uA
   * - ss
     - 50.57 / 50.49 / 50.62 %
     - 0.99 fF
     - 5.02 GHz (band 10)
     - 50.30 %, 50.36 %
     - 129.4 uA
   * - ff
     - 50.58 / 50.46 / 50.47 %
     - 1.40 fF
     - 4.93 GHz (band 6)
     - 50.18 %, 50.33 %
     - 274.4 uA

The input capacitance is that of the former buffer at every corner, since
the pair is unchanged. The doubled tail raises ring B's buffer supply from
127.6, 93.5 and 185.4 uA (former ring and buffer) to 184.3, 129.4 and
274.4 uA at tt, ss and ff, about 0.08, 0.05 and 0.13 mW more for the two
buffers, which take 0.40 mW at ff against their 0.8 mW.

.. list-table:: Buffer on its loads, sign-off bench buffer at commit 791f964
   :header-rows: 1

   * - Corner
     - Band, ring B nominal
     - Nominal duty, ring A and B
     - Duty over 64 samples, both rings
     - Sigma
     - Ring B over the samples
     - Largest spread of single periods
     - ngspice CPU
   * - tt
     - 14, 4.98 GHz
     - 50.77 %, 50.36 %
     - 48.72 to 51.37 %
     - 0.55 %
     - 4.62 to 5.84 GHz
     - 0.15 %
     - 615 s
   * - ss
     - 21, 4.93 GHz
     - 50.76 %, 49.88 %
     - 48.03 to 51.42 %
     - 0.79 %
     - 5.20 to 5.82 GHz
     - 0.15 %
     - 657 s
   * - ff
     - 11, failed
     -
     -
     -
     -
     -
     -

No deck ran again at tt or ss. At ff the slowest samples, near 4.5 GHz,
leave only one whole period between 0.45 and 1.05 ns, so seeds 1, 4 and 5
ran again to 1.6 ns. In seed 5 at ff one sample's duty of single periods
still spread by 0.36 % from 0.45 to 1.6 ns, over the 0.3 % limit, so the
bench failed at ff and gave no figures there. The buffer meets 47 to 53 %
at tt and ss without change. The ring frequencies spread by about 12 % because
each sample carries its own bias block and vtoi, so a sample's buffer sees
its own ring over a wide range at the fixed band. The ring frequency of a
seeded sample is taken over its whole run, bias settling included, and in
seed 1 at tt it is within 2 % of the start from rest at 1.6 to 2.3 ns. The
seeded rings run faster than the nominal one on the whole, at ss every one of
them. The start from rest shows the same in seed 1 at tt, so the shift
comes with the mismatch and not with the running start. Its cause has not
been looked into.

At that commit the bench took 10.2 and 10.9 CPU minutes at tt and ss,
down from 14 to 18 minutes with the start from rest. Each sample holds 482
devices, of which the two dividers are 224. A 4 ps step took seed 1 at tt
from 83 to 70 CPU seconds but moved a duty by up to 0.12 points and raised
the spread of single periods to 0.29 %, so the step stays at 3 ps
(doc/notes/ci-cpu-time.rst).

.. list-table:: Buffer on its loads, sign-off bench buffer at commit cd80d12
   :header-rows: 1

   * - Corner
     - Band, ring B nominal
     - Nominal duty, ring A and B
     - Duty over 64 samples, both rings
     - Sigma
     - Ring B over the samples
     - Largest spread of single periods
     - CPU
   * - tt
     - 8, 5.01 GHz
     - 50.06 %, 50.29 %
     - 48.49 to 51.18 %
     - 0.52 %
     - 4.96 to 5.05 GHz
     - 0.17 %
     - 7.8 minutes
   * - ss
     - 10, 5.02 GHz
     - 50.24 %, 50.30 %
     - 47.93 to 51.51 %
     - 0.61 %
     - 4.99 to 5.05 GHz
     - 0.15 %
     - 8.0 minutes
   * - ff
     - 6, 4.93 GHz
     - 50.09 %, 50.33 %
     - 48.77 to 51.18 %
     - 0.49 %
     - 4.86 to 5.00 GHz
     - 0.26 %
     - 6.4 minutes

No deck ran again. The seeded decks ran to 0.537 ns at tt and ss and
0.543 ns at ff. With the stacked sources the samples' ring frequencies
spread by 1 to 3 %, against 12 % on the former ring, and every ring
swings at its own frequency from the first period of the nominal run. A
seeded ring's frequency is taken over its whole run, most of it while the
bias nodes still settle, and it reads up to 1.4 % from the same sample over
0.45 to 1.2 ns.

The eight seeded decks run side by side, as many at once as
``TALRING_WORKERS`` allows (2 unless set), which changes the wall time and
not the decks. With 2 the bench took 4.3 minutes at tt, 4.5 at ss and 3.5
at ff.

Crossings
---------

The divider and buffer block benches and the sign-off buffer bench ran
once at each of the four crossings, outside CI, through ``make crossings``
(``benches/crossings.py``). The divider bench ran ratios 14, 15, 20, 23 and
24 at 7 GHz and 3.2 GHz, the buffer block bench its stand-in and nominal
ring runs without seeds, and the sign-off bench (``signoff sim
signoff/talring.toml buffer`` with ``--at`` for the crossing) its 64
samples. The circuits are those of commit 3cfa287, and every figure comes
from the schematic. The divider holds no R or C, so its rows at ss_cold_rc
and ff_hot_rc repeat those at ss_cold and ff_hot.

.. list-table:: Divider and buffer at the crossings, schematic, circuits of commit 3cfa287
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot
     - ss_cold_rc
     - ff_hot_rc
   * - divider failures, every ratio and clock
     - 0
     - 0
     - 0
     - 0
     - 0
   * - clk to div (ps)
     -
     - 17.6
     - 14.0
     - 17.6
     - 14.0
   * - divider supply, 5 GHz, ratio 20 (uA)
     -
     - 14.5
     - 18.7
     - 14.5
     - 18.7
   * - buffer duty on stand-in edges, vring 0.35 to 0.55 V (%)
     -
     - 50.62 to 50.83
     - 50.46 to 50.58
     - 50.62 to 50.83
     - 50.46 to 50.58
   * - buffer duty on the rings, nominal devices, A and B (%)
     -
     - 50.12, 50.30
     - 50.38, 50.49
     - 50.12, 50.30
     - 50.39, 50.50
   * - duty_low, duty_min_pct over 64 samples (%)
     - at least 47
     - 48.37
     - 48.19
     - 48.37
     - 48.18
   * - duty_high, duty_max_pct over 64 samples (%)
     - at most 53
     - 51.09
     - 51.72
     - 51.06
     - 51.69
   * - duty_sigma_pct
     -
     - 0.50
     - 0.67
     - 0.50
     - 0.66
   * - band of the sign-off bench, cpu_s
     -
     - 10, 341
     - 6, 518
     - 8, 397
     - 8, 406

Every divider ratio counted exactly, and duty_low and duty_high hold at
every crossing with at least 1.18 points to spare. The buffer's own
figures follow the process and supply alone. The sign-off bench's band and
ring frequency move with R, because the bias's PTAT resistor follows
rscale, and its duty figures move by at most 0.03 points with them.

An earlier table here gave the divider and the buffer's stand-in and
nominal runs at ss_cold and ff_hot alone, on the former buffer (see
Results). The table above replaces it.

Not run
-------

No bench has been run with doubled wire loads, and neither block has been
simulated inside the closed loop.
The sign-off buffer bench holds vctrl at 0.50 vdd, so it does not cover the
fine range, and its rings run with ring B's pulses held off.

Duty on the ring with stacked sources
-------------------------------------

In the clean-clone run at commit f7d3785, the buffer bench's first run on the
ring with stacked, steered sources and the latch at a quarter of its strength
gave duty_min_pct 47.66 / 46.60 / 48.25 % and duty_max_pct 51.34 / 51.62 /
51.52 % at tt, ss and ff over its 64 seeds. duty_low misses at ss, where the
former ring gave 48.03 %. The ring's own crossing of outp and outn is
49.75 % at ss with a sigma of 0.08 %, and the buffer carries the spread
(doc/notes/duty-low-new-ring.rst).

.. list-table:: Attempts on duty_low, sign-off bench buffer, schematic
   :header-rows: 1

   * - Attempt
     - Run
     - duty_min_pct, tt / ss / ff
     - duty_max_pct, tt / ss / ff
   * - 1, buffer of the former ring
     - clean clone at f7d3785
     - 47.66 / 46.60 / 48.25 %
     - 51.34 / 51.62 / 51.52 %
   * - 2, 16-fin tail, 8-fin mirrors, 10-fin driver pull-up
     - commit 26a6273
     - 48.51 / 47.93 / 48.77 %
     - 51.16 / 51.51 / 51.21 %
   * - 2, the same with the shorter seeded runs
     - commit cd80d12
     - 48.49 / 47.93 / 48.77 %
     - 51.18 / 51.51 / 51.18 %

The second attempt meets both rows at every corner, with 0.93 points to
47 % at ss and 1.49 points to 53 %.

