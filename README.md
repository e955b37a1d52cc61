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

Figures are from the schematic (no analog block is drawn on this kit) or from the real-number model, as the Source column says, at the corners of the sign-off run: tt is 0.700 V and 25 °C, ss 0.665 V and 100 °C, ff 0.735 V and 0 °C. They come from a whole `.ci/run` on a clean clone at commit 21fc19e, except the loop figures at ff, which come from `signoff sim signoff/talring.toml loop --corner ff` at the commit that restored the loop bench's 8 ns pre-run (the ff run of 21fc19e found no divider edge in its 5.2 ns pre-run), and the loop bench's figures (lock, spur, count, power and model agreement), which come from its runs at tt, ss and ff with the bench code of commit 5f7a4c0. A row marked pending is listed with its reason in `signoff/pending`.

| Row | Limit | tt / ss / ff | Status | Source | Bench |
|---|---|---|---|---|---|
| range_low (GHz) | ≤ 3.5 | 2.490 / 2.363 / 2.664 | met | schematic | ring |
| range_high (GHz) | ≥ 6.0 | 7.688 / 6.642 / 8.447 | met | schematic | ring |
| band_overlap (%) | ≥ 20 | 69.93 / 67.59 / 71.24 | met | schematic | ring |
| band_overlap_wires2x (%), stretch | ≥ 20 | 69.95 / 67.63 / 71.26 | met | schematic, wires doubled | ring |
| temp_hold (%), project row | 10 to 90 | 35.7, 47.8 / 65.9, 19.0 / 34.8, 84.3 | met | schematic | ring |
| injection_range (%) | ≥ 2.0 | 2.175 / 2.145 / 2.183 | met | schematic | injection |
| injection_vs_mismatch | ≥ 2.0 | 1.004 / 1.408 / 0.799 | pending | schematic, 64 seeds | injection |
| injection_range_n14 (%), stretch | ≥ 2.0 | 3.123 / 2.842 / 3.123 | met | schematic | injection |
| injection_range_n24 (%), stretch | ≥ 2.0 | 1.808 / 1.783 / 1.814 | missed | schematic | injection |
| ref_spur_mismatch (dBc), stretch | ≤ -35 | -20.35 / -17.56 / -17.54 | missed | schematic, 64 seeds | injection |
| loop_bandwidth (MHz) | 3 to 8 | 5.20 / 5.34 / 6.14 | met | model | model |
| phase_margin (deg) | ≥ 55 | 65.3 / 64.5 / 64.2 | met | model | model |
| bandwidth over N = 14, 20, 24 (MHz), stretch | 3 to 8 | 4.56 to 9.21 / 4.94 to 7.02 / 4.54 to 10.99 | high end missed | model | model |
| phase_margin_all_ratios (deg), stretch | ≥ 55 | 60.6 / 61.2 / 62.1 | met | model | model |
| lock_time (µs) | ≤ 200 | 21.2 / 19.9 / 22.9 | met | model with the controller RTL | model |
| jitter (ps rms), at ss | ≤ 4.0 (stretch 3.0) | not measured | pending | | jitter bench not built |
| lock_typical (ps), at tt | ≤ 20 | 5.60 | met | schematic, ring A and divider as fitted model | loop, settling run |
| lock_corners (ps) | ≤ 20 | 5.60 / 2.34 / 7.93 | met | schematic, ring A and divider as fitted model | loop, settling run |
| ref_spur (dBc) | ≤ -35 | -39.16 / -41.75 / -37.92 | met | schematic | loop, transistor run |
| transistor_count, project row | 0 | 0 / 0 / 0 | met | schematic | loop, transistor run |
| power (mW), at tt | ≤ 12 | 1.89 (ss 1.86, ff 2.11) | met | schematic | loop, transistor run |
| model_agreement (%) | ≤ 20 | 6.90 / 3.79 / 28.44 | pending | model against schematic | loop |
| duty_low, duty_high (%) | ≥ 47, ≤ 53 | 48.69 to 51.35 / 48.03 to 51.43 / 49.15 to 51.62 | met | schematic, 64 seeds | buffer |
| logic_bench, reset_unknowns | 0 | 0 failures in 43 cases, 0 unknowns | met | controller RTL around the model | logic |
| setup_slack, hold_slack (ns), route_violations | ≥ 0, 0 | not measured | pending | | flow not built |

The loop bench's settling run holds the replica loop alone (bias, vtoi, preset, detector, pump and filter on transistors, ring A and its divider as a model fitted at that corner) and starts from the lock voltage with a 100 ps reference step. Its transistor run is the whole top for two warm-up and ten measured reference cycles, started in lock with trim_b at the code that the real-number model's tracking loop reaches at that corner. The model's trim_b is +1 at tt and ss and +5 at ff. Both whole-top runs hold the stored node voltages through their operating point, since a start with uic left every device's internal nodes at zero and both rings slow for about 10 ns (doc/notes/loop-start-internal-nodes.rst).

CI's benches took 238 CPU minutes in that run (33 minutes wall on 8 cores): ring 74.3 over its six runs, injection 44.9, buffer 35.0, model 15.3, loop 50.9 at tt and ss, logic 3.5, and 28.8 for the loop at ff in its own run. That is over the 200 CPU minutes that a machine of 2 cores allows, and it is listed.

## Running

Two commands do all the set-up and run the design:

```
make loop CORNER=tt     # the model bench, the settling run and ten transistor cycles at the typical corner
make test               # unit tests, the whole sign-off run, the open items, then each bench's CPU minutes
```

| Command | What it does |
|---|---|
| `make bench BLOCK=ring CORNER=ss` | frequency against coarse code and fine current for both rings, and the band held across temperature |
| `make bench BLOCK=NAME CORNER=tt\|ss\|ff` | the block bench of pfd, cp, cp_step, preset, divider, buffer, pulsegen or track |
| `make model` | cold start and calibration in the real-number model at each corner, each step's time, band, pump trim and trim_b |
| `make params` | the model bench at each corner, copying its fitted parameters into `model/params/` |
| `make mismatch CORNER=tt SEEDS=16` | each device group's share of the mismatch between the rings, outside CI |
| `make loop-full CORNER=tt` | the whole top on transistors through the settling time in one run, over two CPU hours, outside CI |

`.ci/run` installs Icarus Verilog and Verilator where they are missing, checks the tools and the kit, installs the Python packages into `build/venv` and calls `make test`.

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
