Crossings
=========

The specification's ranges of process, supply, temperature and passive
spread reach four combinations that the sign-off corners do not run. Each
block's shortest bench runs once at each of them, outside CI, through
``make crossings``.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Process
     - vdd
     - Temperature
     - R and C
   * - ss_cold
     - ss
     - 0.665 V
     - 0 C
     - 1.2
   * - ff_hot
     - ff
     - 0.665 V
     - 100 C
     - 0.8
   * - ss_cold_rc
     - ss
     - 0.665 V
     - 0 C
     - 0.8
   * - ff_hot_rc
     - ff
     - 0.665 V
     - 100 C
     - 1.2

The bias's PTAT resistor follows rscale, so the two crossings with the
passives reversed move the ring currents as well as the filter and the
preset.

Runs
----

``benches/crossings.py`` starts every run, at most four ngspice runs at
once, and then prints one table of each row's figure beside its limit with
met, missed or failed at each crossing. A run that printed no figure for a
row is failed, and the command exits non-zero when any row is failed or
missed. ``python3 benches/crossings.py table`` prints the table again from
the runs' folders under ``build/crossings``. Each sign-off bench runs as
``signoff sim CONFIG BENCH --corner PROCESS --at vdd=... --at temp=...
--at rscale=... --at cscale=... --out build/crossings/BLOCK_CROSSING``.

.. list-table:: Benches at the crossings
   :header-rows: 1

   * - Block
     - Bench
     - Crossings
   * - ring
     - sign-off bench ring, with wirescale=1 so that the doubled-wire run is left out
     - all four
   * - injection
     - command bench crossing_injection of ``benches/crossings.toml``: the
       injection bench's Bench at N = 20, single-pulse transfer, then ring B
       locked 2.0 % fast and slow with the nominal buffer and 2.0 % slow
       with the buffer seed of the shortest high time
     - all four
   * - track
     - sign-off bench track
     - all four
   * - buffer
     - sign-off bench buffer, 64 samples, and the buffer block bench without
       seeds
     - all four
   * - divider
     - divider block bench, ratios 14, 15, 20, 23 and 24
     - all four
   * - pfd, cp, cp_step, lpf, preset
     - ``benches/blocks/pump.py``, cp without seeds
     - all four
   * - pulsegen
     - pulsegen block bench
     - all four
   * - model, loop
     - sign-off bench model, then the loop bench with TALRING_PARAMS set to
       that run's params.txt
     - ss_cold_rc and ff_hot_rc

The loop runs at ss_cold_rc (R at 0.8) and ff_hot_rc (R at 1.2). The pump
trim holds Icp Kv / N near the table's aim wherever it has room, so most of
the spread left in the crossover is R's, and these two gave the lowest and
the highest bandwidth at N = 20 of every condition that the model bench ran
(3.97 and 6.42 MHz, against 4.79 to 5.79 MHz at tt, ss and ff with R and C
at 0.8, 1 and 1.2; doc/loop.rst). Where the trim sits at 0, as at ff, R
and Kv pass into the crossover in full, so ff with R and C at 1.2 is held
by its own project rows, loop_bandwidth_rc_high and phase_margin_rc_high,
in every sign-off run.

The preset, model and loop rows come from the circuits and benches of
commit 36c0fb5, with the 9.6 kohm filter: ``python3 benches/crossings.py
--only model loop`` (1114 and 1569 CPU seconds for the model and loop
benches at ss_cold_rc, 998 and 1721 at ff_hot_rc) and ``python3
benches/blocks/pump.py preset CROSSING`` at each crossing. The model bench
exits non-zero at both crossings because its params_file row compares the
fit with the committed files of the corners. Every other run used the
circuits of commit 3cfa287 and its benches. The model
rows come from the real-number model fitted to the schematic blocks at
that crossing, and every other figure from the schematic. The two model runs were started by hand
with the signoff command lines of the script (without ``--at vdd=0.665``
at ss, whose own supply it is), the two loop runs by
the script at commit ba22238, and the rest by the script as at commit
d658c16, with the cp_step rerun at reltol 1e-4 of commit e19c24e. The runs
together took about 270 CPU minutes: 125 for the sign-off benches by their
own cpu_s, 71 for the two model and loop chains, and about 75 for the
block benches by the ngspice times that they print, without the two
pulsegen runs that stopped. Those two reran by hand at commit 2930f15,
after the deck's start was mended, in 779 and 975 CPU seconds of ngspice.
The model bench also ran once at ff_hot,
outside the script, to see whether N = 14 still locks with band 0 above
its limit there (894 CPU seconds). It gave loop_bandwidth 6.15 MHz,
phase_margin 65.5 deg, 4.43 to 11.25 MHz over N = 14, 20 and 24 with a
least margin of 62.8 deg, and lock_time 23.58 us, with N = 14 locked in
band 0.

Results
-------

.. list-table:: Each block's shortest bench at the crossings, schematic (model rows from the model), circuits of commit 3cfa287, the preset, model and loop rows of commit 36c0fb5
   :header-rows: 1

   * - Block
     - Row
     - Limit
     - ss_cold
     - ff_hot
     - ss_cold_rc
     - ff_hot_rc
   * - ring
     - range_low (GHz)
     - at most 3.5
     - 2.507 met
     - 3.068 met
     - 2.724 met
     - 2.839 met
   * - ring
     - range_high (GHz)
     - at least 6.0
     - 7.898 met
     - 8.841 met
     - 8.256 met
     - 8.438 met
   * - ring
     - band_overlap (%)
     - at least 20
     - 68.56 met
     - 69.98 met
     - 68.39 met
     - 70.66 met
   * - ring
     - temp_hold (%), worst direction
     - 10 to 90
     - 38.62 met
     - 15.42 met
     - 47.12 met
     - 6.881 missed
   * - ring
     - band0_mid_ghz, frequency plan
     - at most 3.44
     - 2.897 met
     - 3.573 missed
     - 3.136 met
     - 3.32 met
   * - ring
     - band31_mid_ghz, frequency plan
     - at least 6.10
     - 7.724 met
     - 8.665 met
     - 8.085 met
     - 8.254 met
   * - ring
     - fine_span_lsb, block target
     - at least 3.5
     - 3.153 missed
     - 3.244 missed
     - 3.103 missed
     - 3.321 missed
   * - injection
     - N = 20, held at +2.0 %
     - count 160, walk under 0.1 ps
     - held
     - held
     - held
     - held
   * - injection
     - N = 20, held at -2.0 %
     - count 160, walk under 0.1 ps
     - held
     - held
     - held
     - held
   * - injection
     - N = 20, held at -2.0 %, worst-duty buffer
     - count 160, walk under 0.1 ps
     - held
     - held
     - held
     - held
   * - pulsegen
     - width over ring period, least
     - at least 0.3
     - 0.277 missed
     - 0.308 met
     - 0.278 missed
     - 0.310 met
   * - pulsegen
     - failures of the pulsegen bench
     - 0
     - 3 missed
     - 0
     - 2 missed
     - 0
   * - track
     - track_errors
     - 0
     - 2 missed
     - 2 missed
     - 2 missed
     - 2 missed
   * - buffer
     - duty_low (%)
     - at least 47
     - 48.37 met
     - 48.19 met
     - 48.37 met
     - 48.18 met
   * - buffer
     - duty_high (%)
     - at most 53
     - 51.09 met
     - 51.72 met
     - 51.06 met
     - 51.69 met
   * - divider
     - failures of the divider bench
     - 0
     - 0
     - 0
     - 0
     - 0
   * - pfd
     - reset pulse, least (ps)
     - at least 25
     - 40.2 met
     - 32.3 met
     - 40.2 met
     - 32.3 met
   * - pfd
     - reset pulse, most (ps)
     - at most 50
     - 41.9 met
     - 33.7 met
     - 41.9 met
     - 33.7 met
   * - cp
     - up against down, nominal (%)
     - at most 5
     - 4.22 met
     - 2.72 met
     - 4.22 met
     - 2.72 met
   * - cp_step
     - dump settling after the step to 0.25 vdd (ns)
     - under 990
     - 15.4 met
     - 4.5 met
     - 15.4 met
     - 4.5 met
   * - preset
     - settling at tap 0.60 (ns)
     - at most 100
     - 81.7 met
     - 35.9 met
     - 42.8 met
     - 72.5 met
   * - model
     - loop_bandwidth (MHz)
     - 3 to 8
     - not run
     - not run
     - 3.968 met
     - 6.422 met
   * - model
     - phase_margin (deg)
     - at least 55
     - not run
     - not run
     - 61.57 met
     - 62.23 met
   * - model
     - loop_bandwidth_high_all_ratios (MHz), stretch
     - at most 8
     - not run
     - not run
     - 5.646 met
     - 7.847 met
   * - model
     - phase_margin_all_ratios (deg), stretch
     - at least 55
     - not run
     - not run
     - 61.45 met
     - 59.17 met
   * - model
     - lock_time (us)
     - at most 200
     - not run
     - not run
     - 22.41 met
     - 23.57 met
   * - loop
     - lock_corners (ps)
     - at most 20
     - not run
     - not run
     - 0.682 met
     - 1.454 met
   * - loop
     - transistor_count
     - 0
     - not run
     - not run
     - 0
     - 0
   * - loop
     - ref_spur (dBc)
     - at most -35
     - not run
     - not run
     - -37.37 met
     - -42.83 met
   * - loop
     - model_agreement (%)
     - at most 20
     - not run
     - not run
     - 3.347 met
     - 1.427 met

Every row above that misses or fails is listed below with its cause. The
misses of fine_span and track_errors are those of the sign-off corners,
with the same cause. The others are new at the crossings.

.. list-table:: Misses and stops at the crossings
   :header-rows: 1

   * - Row or bench
     - Crossing
     - Figure
     - Cause
   * - band0_mid_ghz
     - ff_hot
     - 3.573 GHz against 3.44
     - R at 0.8 raises the bias current and band 0 rises 10.9 % from 0 to
       100 C (doc/notes/crossings-band0-ff-hot.rst)
   * - temp_hold
     - ff_hot_rc
     - 6.88 % against 10
     - ring A near 5 GHz runs 6.5 % faster at 100 C than at 0 C
       (doc/notes/crossings-temp-hold-ff-hot-rc.rst)
   * - pulsegen block bench
     - ss_cold, ss_cold_rc
     - first stopped in the operating point of band 0; rerun with outn
       started at 0.3 V (commit 2930f15), width 0.277 and 0.278 of the
       period against 0.3, edges up to 16.5 ps against 15
     - the deck's start, mended (doc/notes/crossings-pulsegen-start.rst);
       the widths and edges as at ss (pulsegen_edges)
   * - cp_step block bench
     - ss_cold, ss_cold_rc
     - time step collapsed after the step to 0.75 vdd
     - numerical, mended by a rerun at reltol 1e-4
       (doc/notes/crossings-cp-step-timestep.rst)
   * - fine_span_lsb
     - all four
     - 3.10 to 3.32 LSB against 3.5
     - as at the corners (fine_span)
   * - track_errors
     - all four
     - 2, N = 20 and 14 slow read fast
     - as at the corners (doc/notes/track-sign-corners.rst)

The block documents hold each bench's full table: doc/ring.rst,
doc/injection.rst (injection, track flop and pulse generator),
doc/pump.rst, doc/divider_buffer.rst and doc/loop.rst.

Not run
-------

The loop was run at ss_cold_rc and ff_hot_rc alone. The injection bench
ran N = 20 alone, without N = 14 and 24, the seeded pairs and the trimmed
spur. The doubled wire loads, the seeded pump runs, the vernier decks of
the track block bench and the vtoi AC runs were not run at the crossings.
