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

Figures are from the schematic (no analog block is drawn on this kit) or from the real-number model, as the Source column says, at the corners of the sign-off run: tt is 0.700 V and 25 °C, ss 0.665 V and 100 °C, ff 0.735 V and 0 °C. They come from a whole `.ci/run` on a clean clone at commit 21fc19e, except the rows of the model, loop and logic benches, which come from `signoff sim signoff/talring.toml loop --corner tt` (then ss, ff) at commit ee202e1 and from `make params` and the logic bench after it, where the model's fine law and the settling run's start changed (doc/loop.rst). A row marked pending is listed with its reason in `signoff/pending`.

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
| loop_bandwidth (MHz) | 3 to 8 | 5.49 / 4.65 / 6.54 | met | model | model |
| phase_margin (deg) | ≥ 55 | 65.2 / 65.5 / 64.3 | met | model | model |
| bandwidth over N = 14, 20, 24 (MHz), stretch | 3 to 8 | 4.77 to 9.62 / 4.65 to 7.24 / 4.78 to 11.28 | high end missed | model | model |
| phase_margin_all_ratios (deg), stretch | ≥ 55 | 60.0 / 60.8 / 62.0 | met | model | model |
| lock_time (µs) | ≤ 200 | 21.8 / 20.6 / 22.4 | met | model with the controller RTL | model |
| jitter (ps rms), at ss | ≤ 4.0 (stretch 3.0) | not measured | pending | | jitter bench not built |
| lock_typical (ps), at tt | ≤ 20 | 5.60 | met | schematic, ring A and divider as fitted model | loop, settling run |
| lock_corners (ps) | ≤ 20 | 5.60 / 1.80 / 6.44 | met | schematic, ring A and divider as fitted model | loop, settling run |
| ref_spur (dBc) | ≤ -35 | -29.64 / -39.06 / -42.91 | pending | schematic | loop, transistor run |
| transistor_count, project row | 0 | 0 / 0 / 0 | met | schematic | loop, transistor run |
| power (mW), at tt | ≤ 12 | 1.90 (ss 1.86, ff 2.11) | met | schematic | loop, transistor run |
| model_agreement (%) | ≤ 20 | 7.63 / 4.62 / 5.73 | met | model against schematic | loop |
| duty_low, duty_high (%) | ≥ 47, ≤ 53 | 48.69 to 51.35 / 48.03 to 51.43 / 49.15 to 51.62 | met | schematic, 64 seeds | buffer |
| logic_bench, reset_unknowns | 0 | 0 failures in 43 cases, 0 unknowns | met | controller RTL around the model | logic |
| setup_slack, hold_slack (ns), route_violations | ≥ 0, 0 | not measured | pending | | flow not built |

The loop bench's settling run holds the replica loop alone (bias, vtoi, preset, detector, pump and filter on transistors, ring A and its divider as a model fitted at that corner) and starts from the lock voltage with a 100 ps reference step. Its transistor run is the whole top for two warm-up and ten measured reference cycles, started in lock with trim_b at the code that the real-number model's tracking loop reaches at that corner. The model's trim_b is +3 at tt and ff and +1 at ss, while the injection bench finds that +8 and +9 null ring B with pulses on at tt and ss and +7 at ff, because the model bench's ring B run measures a pulse shift of -0.003 % against the injection bench's -0.149 %. The spur misses at tt (-29.64 dBc at +3), where it was -34.38 dBc at +1 before ringb_ratio took ring A's frequency from the fine law.

CI's benches took 238 CPU minutes in that run (33 minutes wall on 8 cores): ring 74.3 over its six runs, injection 44.9, buffer 35.0, model 15.3, loop 50.9 at tt and ss, logic 3.5, and 28.8 for the loop at ff in its own run. With the loop at ff run to its end a whole run needs about 253 CPU minutes.

The ring bench now measures from 1 ns instead of 3 ns, waits 0.7 ns instead of 0.8 ns after a band step, and with the wires doubled makes only its two band sweeps (doc/notes/ci-cpu-time.rst). That is 0.89 of its simulated time at each corner and 0.73 with the wires doubled. The buffer bench runs its eight seeded decks side by side, and the ring, injection and buffer benches take their number of side-by-side ngspice runs from `TALRING_WORKERS` (2 unless set) and run at nice 10, so that the loop bench keeps its cores. The decks of the injection and buffer benches are unchanged. The table gives the CPU minutes of each bench, from the clean-clone run at 21fc19e and from `signoff sim signoff/talring.toml BENCH --corner tt -j 1` (and `--corner ss` and `--corner ff` for the ring) on this branch with `TALRING_WORKERS=1`, which shared the machine with other runs, as the clean-clone run's benches shared it eight at a time. The whole-run figure after the change is the clean-clone run's CPU scaled by simulated time.

| Bench | Clean-clone run | This branch | Whole run, clean clone | Whole run, after |
|---|---|---|---|---|
| ring | tt 12.5, ss 11.7, ff 13.0; wires doubled 12.3, 11.8, 12.9 | tt 10.2, ss 9.2, ff 10.1; wires doubled 8.3, 7.5, 8.0 | 74.3 | about 60 |
| injection | tt 15.3 | tt 13.3 | 44.9 | 44.9 |
| buffer | tt 11.8 | tt 12.2 | 35.0 | 35.0 |
| model | tt 5.3 | not run | 15.3 | 15.3 |
| loop | tt 23.8 | not run | 79.7 with ff | 79.7 |
| logic | 3.5 | not run | 3.5 | 3.5 |
| all | | | 253 | about 239 |

The ring figures moved by at most 0.5 % at tt, ss and ff (kv_ghz_per_v 2.175 to 2.181 GHz/V at tt and 2.864 to 2.852 at ff, overlap_pct 69.93 to 69.90 % at tt and 67.59 % at ss in both, temp_hold_pct 35.71 and 47.76 to 35.69 and 47.84 % at tt, 65.88 and 18.99 to 65.67 and 18.95 % at ss and 34.83 and 84.26 to 34.99 and 84.31 % at ff, overlap_pct with doubled wires 69.95, 67.63 and 71.26 % in both), and the injection and buffer benches printed the same figures and tables as in the clean-clone run. The injection bench's 13.3 against 15.3 CPU minutes with the same decks shows how much the eight-way sharing of the clean-clone run raised its figures. About 239 CPU minutes is still over the 200 that a machine of 2 cores allows, and a packing of the runs' CPU minutes onto 8 cores in signoff's order gives about 31 minutes, so it stays listed (doc/notes/ci-cpu-time.rst).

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
