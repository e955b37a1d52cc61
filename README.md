# talring

talring is a 5 GHz injection-locked ring-oscillator clock multiplier for the PHY of a wide stacked-memory interface, on the ASAP7 low-threshold FinFET models at 0.7 V. It multiplies a 250 MHz reference by an integer ratio of 14 to 24 (3.5 to 6.0 GHz, 5.0 GHz at 20). A charge-pump PLL locks a replica ring (ring A). An identical output ring (ring B) takes the same coarse code and a mirror of the same fine current, and a narrow pulse at each reference edge forces both halves of ring B's first two stages, which restarts ring B on the reference phase. The replica loop sets the frequency and the injection sets the phase, so the two never act on the same ring. A lock controller in SystemVerilog chooses the band, trims the pump from the measured gain, closes the loop, enables injection and tracks ring B's trim. Every analog block is a hand-written ngspice subcircuit in `analog/`, the controller is in `logic/`, and the real-number model that wraps it is in `model/`.

## Block diagram

```
iref ─► bias (PTAT share) ─► pbias, nbias (every mirror)

ref ─┬─► pfd ─up/dn─► cp ─► vctrl ─► vtoi ─► pfine ─┬─► ring A ─► buffer ─► divider ─► div ──┬─► pfd
     │    ▲ hold              lpf, preset            │   trim_a = mid                          └─► lock controller
     │    └ preset active                            └─► ring B ─► buffer ─┬─► clkout
     │                                                     ▲               └─► divider ─► divb ─► lock controller
     ├─► pulsegen ─inj─────────────────────────────────────┘ stages 1 and 2 forced
     │       └─smp─► track (samples ring B's outp) ─late─► lock controller
     │
lock controller ─► coarse[4:0] (both rings), trim[2:0] (cp), trim_b[5:0], preset[1:0], ratio[4:0], inj_en
```

## Results

Figures are from the schematic (no analog block is drawn on this kit) or from the real-number model, as the Source column says, at the corners of the sign-off run: tt is 0.700 V and 25 °C, ss 0.665 V and 100 °C, ff 0.735 V and 0 °C. They come from a whole `.ci/run` on a clean clone at commit 67b750c, except the buffer and logic rows, which come from the whole clean-clone run at commit f7d3785 after the buffer bench's start and the ratio-write case were mended (see below). A row marked pending is listed with its reason in `signoff/pending`.

| Row | Limit | tt / ss / ff | Status | Source | Bench |
|---|---|---|---|---|---|
| range_low (GHz) | ≤ 3.5 | 2.753 / 2.681 / 2.923 | met | schematic | ring |
| range_high (GHz) | ≥ 6.0 | 8.674 / 7.435 / 9.387 | met | schematic | ring |
| band_overlap (%) | ≥ 20 | 70.24 / 68.50 / 71.35 | met | schematic | ring |
| band_overlap_wires2x (%), stretch | ≥ 20 | 70.25 / 68.50 / 71.36 | met | schematic, wires doubled | ring |
| temp_hold (%), project row | 10 to 90 | 17.5, 74.4 / 38.7, 46.6 / 16.5, 75.7 | met | schematic | ring |
| injection_range (%) | ≥ 2.0 | 2.185 / 2.171 / 2.037 | met | schematic | injection |
| injection_vs_mismatch | ≥ 2.0 | 2.553 / 3.582 / 2.133 | met | schematic, 64 seeds | injection |
| injection_range_n14 (%), stretch | ≥ 2.0 | 3.133 / 3.099 / 2.922 | met | schematic | injection |
| injection_range_n24 (%), stretch | ≥ 2.0 | 1.622 / 1.806 / 1.321 | missed | schematic | injection |
| ref_spur_mismatch (dBc), stretch | ≤ -35 | -22.44 / -25.01 / -33.86 | missed | schematic, 64 seeds | injection |
| loop_bandwidth (MHz) | 3 to 8 | 6.75 / 4.93 / 7.69 | met | model | model |
| phase_margin (deg) | ≥ 55 | 65.2 / 64.9 / 66.1 | met | model | model |
| bandwidth over N = 14, 20, 24 (MHz), stretch | 3 to 8 | 4.85 to 11.44 / 4.87 to 8.86 / 5.83 to 13.39 | high end missed | model | model |
| phase_margin_all_ratios (deg), stretch | ≥ 55 | 58.9 / 56.9 / 62.9 | met | model | model |
| lock_time (µs) | ≤ 200 | 21.9 / 22.4 / 22.6 | met | model with the controller RTL | model |
| jitter (ps rms), at ss | ≤ 4.0 (stretch 3.0) | not measured | pending | | jitter bench not built |
| lock_typical (ps), at tt | ≤ 20 | 5.50 | met | schematic, ring A and divider as fitted model | loop, settling run |
| lock_corners (ps) | ≤ 20 | 5.50 / 0.23 / 7.47 | met | schematic, ring A and divider as fitted model | loop, settling run |
| ref_spur (dBc) | ≤ -35 | -38.08 / -40.31 / -36.80 | met | schematic | loop, transistor run |
| transistor_count, project row | 0 | 0 / 0 / 0 | met | schematic | loop, transistor run |
| power (mW), at tt | ≤ 12 | 3.15 (ss 2.85, ff 3.77) | met | schematic | loop, transistor run |
| model_agreement (%) | ≤ 20 | 7.35 / 2.31 / 7.08 | met | model against schematic | loop |
| duty_low, duty_high (%) | ≥ 47, ≤ 53 | 47.66 to 51.34 / 46.60 to 51.62 / 48.25 to 51.52 | duty_low pending at ss, duty_high met | schematic, 64 seeds | buffer |
| logic_bench, reset_unknowns | 0 | 0 failures in 43 cases, 0 unknowns | met | controller RTL around the model | logic |
| setup_slack, hold_slack (ns), route_violations | ≥ 0, 0 | not measured | pending | | flow not built |

The ring sources are stacks of eight with their gates held on pbias, and each coarse leg is steered at the top of its stack to vring or to vss, so a band step never disturbs pbias (doc/ring.rst). Each ring then draws its full coarse current at every band, which is why the power rose from 1.89 to 3.15 mW at tt. The ring latch is a quarter of its former strength, which raised ring A's gain to 3.0 GHz/V at tt and 3.8 at ff, so the pump trim sits at 0 at every corner and the bandwidth at ff is 7.69 MHz against the 8 MHz limit.

The loop bench's settling run holds the replica loop alone (bias, vtoi, preset, detector, pump and filter on transistors, ring A and its divider as a model fitted at that corner) and starts at the fine law's lock point with a 100 ps reference step. Its transistor run is the whole top for two warm-up and ten measured reference cycles, started in lock from stored node voltages held through the operating point, with trim_b at the code that the real-number model's tracking loop reaches at that corner (+1 at every corner). The reference spur took five recorded attempts and the model agreement three (doc/loop.rst).

In the clean-clone run at 67b750c the buffer bench stopped at every corner, because its samples started with uic, which left every device's internal nodes at zero and kicked pbias above vdd through the stacked sources' gates, and the logic bench's ratio-write case failed its own premise, because the band that it shifted was no longer the one that COARSE kept at N = 20. Both were mended (the buffer samples are held through the operating point, and the case finds the band that COARSE keeps), and the run at f7d3785 gives the figures of those rows. In that run duty_low misses at ss (46.60 %), the first buffer run on the new ring, and it is listed.

CI's benches took 332 CPU minutes in the run at f7d3785 (44 minutes wall on 8 cores): ring 94.4 over its six runs, injection 66.6, buffer 45.6, model 24.2, loop 98.2 and logic 3.1. The stacked sources raised the ring and injection benches by about a third, which undid the ring bench's shorter start and band settle (doc/notes/ci-cpu-time.rst). That is over the 200 CPU minutes and 30 minutes that CI's budget allows, and it is listed. The ring bench has since been cut to 46.7 CPU minutes over its six runs (10.0, 10.2 and 10.3 at tt, ss and ff, 5.3, 5.2 and 5.8 with doubled wires, `signoff sim` one run at a time at commit 5ae7b85), with shorter settles and windows and ring B swept at its two fine ends alone. Its rows move by at most 0.13 % or 0.3 points (doc/notes/ci-cpu-time.rst).

## Running

Two commands do all the set-up and run the design:

```
make loop CORNER=tt     # the lock band's ring runs, the settling run and ten transistor cycles at the typical corner
make test               # unit tests, the whole sign-off run, the open items, then each bench's CPU minutes
```

| Command | What it does |
|---|---|
| `make bench BLOCK=ring CORNER=ss` | frequency against coarse code and fine current for both rings, and the band held across temperature |
| `make bench BLOCK=NAME CORNER=tt\|ss\|ff` | the block bench of pfd, cp, cp_step, preset, divider, buffer, pulsegen or track |
| `make model` | cold start and calibration in the real-number model at each corner, each step's time, band, pump trim and trim_b |
| `make params` | the model bench at each corner, copying its fitted parameters into `model/params/`, which the loop bench reads and the model bench's params_file row holds to its fit |
| `make mismatch CORNER=tt SEEDS=16` | each device group's share of the mismatch between the rings, outside CI |
| `make loop-full CORNER=tt` | the whole top on transistors through the settling time in one run, over two CPU hours, outside CI |

`.ci/run` installs Icarus Verilog and Verilator where they are missing, checks the tools and the kit, installs the Python packages into `build/venv` and calls `make test`.

`make test` runs signoff with `-j JOBS`, the number of cores unless set, and each ring, injection and buffer run keeps `TALRING_WORKERS` ngspice runs going at once (2 unless set), at nice 10.

## Dependencies

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | every simulation |
| ASAP7 kit under `$PDK_ROOT` (default `/opt/pdk`) | BSIM-CMG models (`models/ngspice`, `models/osdi/bsimcmg.osdi`) |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the logic bench, the reset test and the model runs of the model and loop benches |
| Verilator 5 | lint of the controller |
| signoff | the project's sign-off; it is a tool the project needs and is not part of it |
| Python 3.11 with numpy, pytest, matplotlib (`requirements.txt`) | bench scripts, measurements, plots |

## Sign-off

`signoff run signoff/talring.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits in `signoff/talring.limits.toml`, plus the project's own rows temp_hold and transistor_count in `signoff/talring.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed, with its reason, in `signoff/pending`, which `make test` prints after the run.

## Documents

| Document | Contents |
|---|---|
| `doc/netlists.rst` | port orders, bias units, parameters, mismatch and wire loads |
| `doc/ring.rst` | ring, ring source, vtoi and bias, temperature and matching |
| `doc/pump.rst` | detector, pump, filter and preset |
| `doc/divider_buffer.rst` | divider, output buffer and the buffer bench |
| `doc/injection.rst` | injection switches, pulse generator, track flop and the injection bench |
| `doc/controller.rst` | the lock controller, its states, ports, registers and the logic bench |
| `doc/model.rst` | the real-number model and its parameters |
| `doc/model_bench.rst` | the model bench's block runs and fit |
| `doc/loop.rst` | the closed-loop bench and its runs |
| `doc/design_review.rst` | faults found in the plan, their fixes and the runs that cover them |
| `doc/notes/` | design failures met on the way, with cause and fix |
