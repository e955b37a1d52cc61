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

Figures are from the schematic (no analog block is drawn on this kit) or from the real-number model, as the Source column says, at the corners of the sign-off run: tt is 0.700 V and 25 °C, ss 0.665 V and 100 °C, ff 0.735 V and 0 °C. They come from a whole `.ci/run` on a clean clone at commit 052012c, which ended SIGNOFF OPEN. A row marked pending is listed with its reason in `signoff/pending`.

| Row | Limit | tt / ss / ff | Status | Source | Bench |
|---|---|---|---|---|---|
| range_low (GHz) | ≤ 3.5 | 2.753 / 2.681 / 2.923 | met | schematic | ring |
| range_high (GHz) | ≥ 6.0 | 8.669 / 7.426 / 9.382 | met | schematic | ring |
| band_overlap (%) | ≥ 20 | 70.06 / 68.53 / 71.36 | met | schematic | ring |
| band_overlap_wires2x (%), stretch | ≥ 20 | 69.95 / 68.60 / 71.41 | met | schematic, wires doubled | ring |
| temp_hold (%), project row | 10 to 90 | 17.6, 74.4 / 38.6, 46.7 / 16.5, 75.7 | met | schematic | ring |
| injection_range (%) | ≥ 2.0 | 2.185 / 2.172 / 2.037 | met | schematic | injection |
| injection_vs_mismatch | ≥ 2.0 | 2.553 / 3.584 / 2.140 | met | schematic, 64 seeds | injection |
| injection_range_n14 (%), stretch | ≥ 2.0 | 3.133 / 3.100 / 2.920 | met | schematic | injection |
| injection_range_n24 (%), stretch | ≥ 2.0 | 1.624 / 1.616 / 1.532 | missed | schematic | injection |
| ref_spur_mismatch (dBc), stretch | ≤ -35 | -22.44 / -25.02 / -33.89 | missed | schematic, 64 seeds | injection |
| loop_bandwidth (MHz) | 3 to 8 | 6.75 / 4.93 / 7.69 | met | model | model |
| phase_margin (deg) | ≥ 55 | 65.2 / 64.9 / 66.1 | met | model | model |
| bandwidth over N = 14, 20, 24 (MHz), stretch | 3 to 8 | 4.85 to 11.44 / 4.87 to 8.85 / 5.83 to 13.39 | high end missed | model | model |
| phase_margin_all_ratios (deg), stretch | ≥ 55 | 58.9 / 57.0 / 62.9 | met | model | model |
| lock_time (µs) | ≤ 200 | 21.9 / 21.9 / 22.6 | met | model with the controller RTL | model |
| params_file (%), project row | ≤ 0.5 | 0 / 0 / 0 | met | model bench's fit against `model/params/` | model |
| jitter (ps rms), at ss | ≤ 4.0 (stretch 3.0) | not measured | pending | | jitter bench not built |
| lock_typical (ps), at tt | ≤ 20 | 5.60 | met | schematic, ring A and divider as fitted model | loop, settling run |
| lock_corners (ps) | ≤ 20 | 5.60 / 0.39 / 7.39 | met | schematic, ring A and divider as fitted model | loop, settling run |
| ref_spur (dBc) | ≤ -35 | -37.98 / -39.94 / -36.97 | met | schematic | loop, transistor run |
| transistor_count, project row | 0 | 0 / 0 / 0 | met | schematic | loop, transistor run |
| power (mW), at tt | ≤ 12 | 3.23 (ss 2.90, ff 3.90) | met | schematic | loop, transistor run |
| model_agreement (%) | ≤ 20 | 5.79 / 2.29 / 6.97 | met | model against schematic | loop |
| duty_low, duty_high (%) | ≥ 47, ≤ 53 | 48.49 to 51.18 / 47.93 to 51.51 / 48.77 to 51.18 | met | schematic, 64 seeds | buffer |
| logic_bench, reset_unknowns | 0 | 0 failures, 0 unknowns | met | controller RTL around the model | logic |
| setup_slack, hold_slack (ns), route_violations | ≥ 0, 0 | not measured | pending | | flow not built |

The ring sources are stacks of eight with their gates held on pbias, and each coarse leg is steered at the top of its stack to vring or to vss, so a band step never disturbs pbias (doc/ring.rst). Each ring then draws its full coarse current at every band, which is why the power rose from 1.89 to 3.23 mW at tt. The ring latch is a quarter of its former strength, which raised ring A's gain to 3.0 GHz/V at tt and 3.8 at ff, so the pump trim sits at 0 at every corner and the bandwidth at ff is 7.69 MHz against the 8 MHz limit.

The loop bench's settling run holds the replica loop alone (bias, vtoi, preset, detector, pump and filter on transistors, ring A and its divider as a model fitted at that corner) and starts at the fine law's lock point with a 100 ps reference step. Its transistor run is the whole top for two warm-up and ten measured reference cycles, started in lock from stored node voltages held through the operating point, with trim_b at the code that the real-number model's tracking loop reaches at that corner (+1 at every corner). The reference spur took five recorded attempts and the model agreement three (doc/loop.rst). The loop bench takes the model's parameters from the committed `model/params/CORNER.txt`, and the model bench's params_file row holds those files to its own fit at each corner, so a circuit change that moves the fit fails CI until `make params` renews them.

The output buffer was retuned for the ring with stacked sources (a 16-fin tail, 8-fin mirror stacks and a 10-fin driver pull-up). The ring itself gives 49.75 % at ss with a sigma of 0.08 %, and the buffer carries nearly all of the spread, now 0.52 / 0.61 / 0.49 % one sigma (doc/divider_buffer.rst, doc/notes/duty-low-new-ring.rst). The injection bench again confirms each side of the lock range at N = 20, 14 and 24 with a locked run that counts exactly 8N over 8 reference periods, and takes 24 single-pulse offsets at every ratio. Over 8 periods the slow side at N = 24 counts exactly only at 0.85 of its bound at tt and ss, so that stretch row reads 1.624 and 1.616 % (doc/injection.rst).

In that run signoff's spec step took 1774 s (29.6 minutes) on 8 cores, and the whole `.ci/run` 30 minutes. The benches took 215.2 CPU minutes: ring 46.2 over its six runs, injection 72.0, buffer 19.9, model 20.9, loop 53.7 and logic 2.4 (each run's minutes are printed by `make test`). Two later clean-clone runs, at 3192aa0 and 6cbd138, whose benches are the same, gave the same figures in 177.3 and 180.6 CPU minutes and 25 and 26 minutes (at 6cbd138 ring 33.6, injection 63.0, buffer 19.5, model 13.7, loop 48.0, logic 2.7), so the CPU time moves by about a fifth with the machine's load. This is down from 332 minutes in the run at f7d3785. The ring bench settles and measures for less time and sweeps ring B at its two fine ends alone. The injection bench starts its decks from operating points that it already has, the buffer bench starts its seeded samples from a running state, and the loop bench no longer repeats the model bench's block runs. The 200 CPU minutes that a machine of 2 cores allows are not held with margin, and ci_cpu stays listed (doc/notes/ci-cpu-time.rst).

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
