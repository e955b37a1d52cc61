# talring

talring is a 5 GHz injection-locked ring-oscillator clock multiplier for the PHY of a wide stacked-memory interface, on the ASAP7 low-threshold FinFET models at 0.7 V. It multiplies a 250 MHz reference by an integer ratio of 14 to 24 (3.5 to 6.0 GHz, 5.0 GHz at 20). A charge-pump PLL locks a replica ring (ring A). An identical output ring (ring B) takes the same coarse code and a mirror of the same fine current, and a narrow pulse at each reference edge pulls ring B's first stage onto the reference phase through one nMOS switch. The replica loop sets the frequency and the injection sets the phase, so the two never act on the same ring. Every analog block is a hand-written ngspice subcircuit in `analog/`.

## Block diagram

```
iref ─► bias ─► pbias, nbias (every mirror)

ref ─┬─► pfd ─up/dn─► cp ─► vctrl ─► vtoi ─► pfine ─┬─► ring A ─► buffer ─► divider ─┬─► div ─► pfd
     │    ▲ hold              lpf, preset            │   trim_a = mid                  └─► lock controller
     │    └ preset active                            └─► ring B ─► buffer ─► clkout
     ├─► pulsegen ─inj──────────────────────────────────► ring B injection nMOS
     └─► track (samples ring B at each pulse) ─early/late─► lock controller

lock controller ─► coarse[4:0] (both rings), trim[2:0] (cp), trim_b[5:0], preset[1:0], ratio[4:0], inj_en
```

The lock controller and the real-number model are not built yet. The closed loop on transistors is run from preset codes, as the controller would leave them after calibration.

## Results

Figures are from the schematic (no analog block is drawn on this kit) at the corners of the sign-off run named in the last column. tt is 0.700 V and 25 °C, ss 0.665 V and 100 °C, ff 0.735 V and 0 °C. A row marked pending is listed with its reason in `signoff/pending`.

| Row | Limit | tt / ss / ff | Status | Source | Run |
|---|---|---|---|---|---|
| range_low (GHz) | ≤ 3.5 | 2.865 / 2.562 / 2.962 | met | transistors | ring bench, CI |
| range_high (GHz) | ≥ 6.0 | 7.738 / 6.498 / 8.255 | met | transistors | ring bench, CI |
| band_overlap (%) | ≥ 20 | 59.66 / 57.79 / 61.53 | met | transistors | ring bench, CI |
| band_overlap_wires2x (%), stretch | ≥ 20 | 59.65 / 57.73 / 61.54 | met | transistors, wires doubled | ring bench, CI |
| injection_range (%) | ≥ 2.0 | not measured | pending | | injection bench not built |
| injection_vs_mismatch | ≥ 2.0 | not measured | pending | | injection bench not built |
| injection_range_n14, _n24 (%), stretch | ≥ 2.0 | not measured | open | | injection bench not built |
| ref_spur_mismatch (dBc), stretch | ≤ -35 | not measured | open | | injection bench not built |
| loop_bandwidth (MHz) | 3 to 8 | 7.06 / 5.20 / 7.22 (linear loop, pump trim 3) | pending | model not built | loop bench, CI |
| phase_margin (deg) | ≥ 55 | 65.3 / 64.8 / 66.4 (linear loop) | pending | model not built | loop bench, CI |
| bandwidth and margin over ratios, stretch | | not measured | open | | model not built |
| lock_time (µs) | ≤ 200 | not measured | pending | | model and controller not built |
| jitter (ps rms), at ss | ≤ 4.0 (stretch 3.0) | not measured | pending | | jitter bench not built |
| lock_typical (ps), at tt | ≤ 20 | 0.26 | met | transistors with ring A and divider as fitted model | loop bench settling run, CI |
| lock_corners (ps) | ≤ 20 | 0.26 / 2.88 / 0.68 | met | transistors with ring A and divider as fitted model | loop bench settling run, CI |
| ref_spur (dBc) | ≤ -35 | -21.4 / -35.0 / -20.3 | pending | transistors | loop bench transistor run, CI |
| power (mW), at tt | ≤ 12 | 1.73 (ss 1.68, ff 1.91) | met | transistors | loop bench transistor run, CI |
| model_agreement (%) | ≤ 20 | not measured | pending | | model not built |
| duty_low, duty_high (%) | ≥ 47, ≤ 53 | 48.39 to 51.82 over 64 seeds | pending | transistors | buffer block bench, outside sign-off |
| logic_bench, reset_unknowns | 0 | not measured | pending | | controller not built |
| setup_slack, hold_slack (ns), route_violations | ≥ 0, 0 | not measured | pending | | flow not built |

The loop bench runs the two-run form of the specification, because the whole top on transistors needs about 148 CPU minutes a corner (`doc/notes/loop-cpu-time.rst`). Its settling run starts at the lock voltage predicted from ring A and a 100 ps reference step and lasts five of the loop's slowest time constants, with ring A and the divider replaced by a model fitted to the same run's ring A at that corner. Its transistor run is ten reference cycles of the whole top started in lock. In the transistor runs ring B counted exactly 160 edges in the last 8 reference periods at every corner, and the vc1 step of each cycle rose with that cycle's detector error at every corner, which is a correction of the right sign. Their largest detector error, 34.6 / 11.2 / 35.3 ps, is a jump of about 30 ps at the second reference edge, right after the start from stored node voltages, which the loop then pulls back to -2.8 ps at tt within nine cycles.

The loop figures come from the CI run on a clean clone at commit ff0d45d, in which the loop bench took 29.5, 34.8 and 22.9 CPU minutes at tt, ss and ff and each ring bench run about 8 CPU minutes. Later commits place the reference against the bench inverter's delay, so the settling run's step is 100 ps at the detector rather than about 91 ps, and judge the pump's correction by the slope of each cycle's vc1 step against its detector error.

At 0 and 100 °C on the tt process a fixed code moves ring A by -5.5 %, more than the fine control's half range, so calibration at one end of the temperature range does not hold at the other (`doc/notes/ring-temperature-drift.rst`).

## Running

Two commands do all the set-up and run the design:

```
make loop CORNER=tt     # the closed-loop bench (two-run form) at the typical corner
make test               # unit tests, the whole sign-off run, then the open items
```

`make bench BLOCK=ring CORNER=ss` prints frequency against coarse code and fine current for both rings at a corner. `make loop-full CORNER=tt` runs the whole top on transistors through the settling time in one run, which takes over two CPU hours and is not part of CI. `make bench BLOCK=NAME CORNER=tt|ss|ff` runs the block bench of pfd, cp, preset, divider, buffer, pulsegen or track. `.ci/run` checks the tools, installs the Python packages into `build/venv` and calls `make test`.

## Dependencies

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | every simulation |
| ASAP7 kit under `$PDK_ROOT` (default `/opt/pdk`) | BSIM-CMG models (`models/ngspice`, `models/osdi/bsimcmg.osdi`) |
| signoff | the project's sign-off; it is a tool the project needs and is not part of it |
| Python 3.11 with numpy, pytest, matplotlib (`requirements.txt`) | bench scripts, measurements, plots |

## Sign-off

`signoff run signoff/talring.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits in `signoff/talring.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed, with its reason, in `signoff/pending`, which `make test` prints after the run.

## Documents

| Document | Contents |
|---|---|
| `doc/netlists.rst` | port orders, bias units, parameters, mismatch and wire loads |
| `doc/ring.rst` | ring, ring source, vtoi and bias |
| `doc/pump.rst` | detector, pump, filter and preset |
| `doc/divider_buffer.rst` | divider and output buffer |
| `doc/injection.rst` | pulse generator and track flop |
| `doc/loop.rst` | the closed-loop bench and its runs |
| `doc/design_review.rst` | faults found in the plan, their fixes and the runs that cover them |
| `doc/notes/` | design failures met on the way, with cause and fix |
