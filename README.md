# talring

talring is a 5 GHz injection-locked ring-oscillator clock multiplier for the PHY of a wide stacked-memory interface, on the ASAP7 low-threshold FinFET models at 0.7 V. It multiplies a 250 MHz reference by an integer ratio of 14 to 24 (3.5 to 6.0 GHz, 5.0 GHz at 20). A charge-pump PLL locks a replica ring (ring A). An identical output ring (ring B) takes the same coarse code and a mirror of the same fine current, and a narrow pulse at each reference edge forces both halves of ring B's first two stages, which restarts ring B on the reference phase. The replica loop sets the frequency and the injection sets the phase, so the two never act on the same ring. A lock controller in SystemVerilog chooses the band, trims the pump from the measured gain, closes the loop, enables injection, and searches ring B's trim from the track flop's readings after short gaps of withheld pulses, then holds it. Every analog block is a hand-written ngspice subcircuit in `analog/`, the controller is in `logic/`, and the real-number model that wraps it is in `model/`.

## Block diagram

```
iref ─► bias (PTAT share) ─► pbias, nbias (every mirror)

ref ─┬─► pfd ─up/dn─► cp ─► vctrl ─► vtoi ─► pfine ─┬─► ring A ─► buffer ─► divider ─► div ──┬─► pfd
     │    ▲ hold              lpf, preset            │   trim_a = mid                          └─► lock controller
     │    └ preset active                            └─► ring B ─► buffer ─┬─► clkout
     │                                                     ▲               └─► divider ─► divb ─► lock controller
     ├─► pulsegen ─inj─────────────────────────────────────┘ stages 1 and 2 forced
     │    ▲  └─smp─► track (samples ring B's outp at the end of a gap) ─late─► lock controller
     │    └ skip holds the pulses off for a gap, smp runs on
     │
lock controller ─► coarse[4:0] (both rings), trim[2:0] (cp), trim_b[5:0], preset[1:0], ratio[4:0], inj_en, skip
```

## Results

Figures are from the schematic (no analog block is drawn on this kit) or from the real-number model, as the Source column says, at the corners of the sign-off run: tt is 0.700 V and 25 °C, ss 0.665 V and 100 °C, ff 0.735 V and 0 °C. They come from a whole `.ci/run` on a clean clone at commit a6883af, with the 9.6 kohm loop filter and the trim table round(440 / D) - 4; the jitter row is the one that `doc/jitter_ss.txt` records from the jitter bench at ss at commit 36c0fb5, and that run gave it again. A row marked listed stands with its reason and best figure in `signoff/pending`.

| Row | Limit | tt / ss / ff | Status | Source | Bench |
|---|---|---|---|---|---|
| range_low (GHz) | ≤ 3.5 | 2.753 / 2.681 / 2.923 | met | schematic | ring |
| range_high (GHz) | ≥ 6.0 | 8.669 / 7.426 / 9.382 | met | schematic | ring |
| band_overlap (%) | ≥ 20 | 70.06 / 68.53 / 71.36 | met | schematic | ring |
| band_overlap_wires2x (%), stretch | ≥ 20 | 69.95 / 68.60 / 71.41 | met | schematic, wires doubled | ring |
| temp_hold (%), project row | 10 to 90 | 17.6, 74.4 / 38.6, 46.7 / 16.5, 75.7 | met at tt and ss; at ff met for band 6, which the ring bench keeps, and failing for band 7, which COARSE keeps on some cold starts (doc/ring.rst) | schematic | ring |
| injection_range (%) | ≥ 2.0 | 2.157 / 2.127 / 2.184 | met | schematic, counted on clkout | injection |
| injection_vs_mismatch | ≥ 2.0 | 2.521 / 3.510 / 2.295 | met | schematic, 64 seeds | injection |
| injection_range_n14 (%), stretch | ≥ 2.0 | 3.103 / 3.068 / 2.806 | met | schematic, counted on clkout | injection |
| injection_range_n24 (%), stretch | ≥ 2.0 | 1.787 / 1.601 / 1.814 | missed | schematic, counted on clkout | injection |
| ref_spur_mismatch (dBc), stretch | ≤ -35 | -21.84 / -24.65 / -35.23 | missed | schematic, 64 seeds, trim_b not yet from the search | injection |
| track_errors, project row | 0 | 0 / 0 / 0 | met | schematic, after a gap of 16 periods | track |
| loop_bandwidth (MHz) | 3 to 8 | 5.18 / 5.79 / 4.82 | met | model | model |
| phase_margin (deg) | ≥ 55 | 66.3 / 63.4 / 63.9 | met | model | model |
| loop_bandwidth_rc_high, phase_margin_rc_high, project rows | 3 to 8 MHz, ≥ 55° | ff with R and C 20 % high: 5.70 MHz, 63.7° | met | model | model |
| loop_bandwidth_rc_low, phase_margin_rc_low, project rows | 3 to 8 MHz, ≥ 55° | ss with R and C 20 % low: 4.80 MHz, 63.8° | met | model | model |
| bandwidth over N = 14, 20, 24 (MHz), stretch | 3 to 8 | 4.95 to 7.31 / 5.29 to 5.79 / 4.49 to 8.41 | high end missed at ff (N = 14) | model | model |
| phase_margin_all_ratios (deg), stretch | ≥ 55 | 64.7 / 63.4 / 63.2 | met | model | model |
| lock_time (µs) | ≤ 200 | 22.4 / 22.9 / 23.6 | met | model with the controller RTL | model |
| params_file (%), project row | ≤ 0.5 | 0 / 0 / 0 | met | model bench's fit against `model/params/` | model |
| jitter (ps rms), at ss | ≤ 4.0 (stretch 3.0) | 1.198 | met | estimate from impulse sensitivity and .noise | jitter |
| lock_typical (ps), at tt | ≤ 20 | 3.15 | met | schematic, ring A and divider as fitted model | loop, settling run |
| lock_corners (ps) | ≤ 20 | 3.15 / (1.91) / 7.94 | listed at ss | schematic, ring A and divider as fitted model | loop, settling run |
| ref_spur (dBc) | ≤ -35 | -43.64 / (-45.46, window not steady) / -42.56 | listed at ss | schematic, clkout's spectrum, trim_b +2 from the model's search | loop, transistor run |
| transistor_count, project row | 0 | 0 / (0) / 0 | listed at ss | schematic, counted on clkout | loop, transistor run |
| power (mW), at tt | ≤ 12 | 3.23 (ff 3.90) | met | schematic | loop, transistor run |
| model_agreement (%) | ≤ 20 | 2.86 / (3.87) / 7.05 | listed at ss | model against schematic | loop |
| duty_low, duty_high (%) | ≥ 47, ≤ 53 | 48.49 to 51.18 / 47.93 to 51.51 / 48.77 to 51.18 | met | schematic, 64 seeds | buffer |
| logic_bench | 0 | 0 failures | met | controller RTL around the model | logic |
| reset_unknowns | 0 | 0 | met | controller RTL in Icarus | logic |
| setup_slack, hold_slack (ns), route_violations | ≥ 0, 0 | 1.331, 0.026, 0 (worst of the slow and fast libraries) | met | routed controller | flow |

Every count, lock and spur is taken on clkout. An edge counts only after it crosses 0.2 and then 0.8 vdd, and a lock holds only where the phase of clkout's first rising edge after each reference edge moves by less than 0.1 ps a period over the last four periods (doc/injection.rst). The transistor run of the loop bench starts at the whole top's own lock point, found from two short open-loop runs with injection on, and its spur is the larger sideband of clkout's spectrum over a window whose last four single-period levels lie within 0.5 dB (doc/loop.rst).

After FINE the controller searches trim_b in TRIM. It raises skip, which holds ring B's pulses off for a gap of 1 to 16 reference periods while the track flop keeps sampling, reads the flop at the edge that ends the gap, and steps trim_b until the reading flips, in five stages that double the gap and halve the step. LOCKED then holds trim_b. A gap reads ring B at its frequency between pulses to within 0.007 %, so the search aims at zero (doc/notes/spur-offset-time-step.rst). The track bench reads the right sign at every corner and ratio, the logic bench passes on the fitted parameters, and the loop bench's spur at the model search's trim_b of +2 is -43.64 and -42.56 dBc at tt and ff. At ss the transistor window reads -45.46 dBc, but its four single-period levels spread 0.56 dB while ring B's period across the pulse still settles, so the bench stops on its steadiness check and the four loop rows at ss are listed (doc/loop.rst). The whole run took 602 CPU minutes against 150 (ci_cpu, listed).

### Margins

The margins and crossings below come from the circuits before the gated trim search and have not been rerun on the present design (wires2x and crossings in `signoff/pending`).

`make wires2x` reran every bench at tt, ss and ff with every wire load doubled, the layout step of an IP that is not drawn on this kit (doc/wires2x.rst, generated by the command). No binding row that holds at the specified loads fails with doubled wires. The smallest margin, injection_range, moves from +0.119 to +0.046 % (2.046 % at ff), range_high from +1.43 to +1.32 GHz and duty_low from +0.93 to +0.90 points, and the jitter estimate at ss is 1.164 ps. params_file misses there only because it compares the fit at doubled wires with the committed files fitted at wirescale 1.

Two capacitance margins at ss, on transistors, give a layout its budget. Ring B's band 31 at the most fine current falls to 6.0 GHz with 15.99 fF more on each of its six ring nets (15.01 fF more with doubled wires). Ring B still holds +2.0 and -2.0 % on clkout at N = 20 with up to 77.3 fF more on inj, and at 81.1 fF the fast side slips.

`make crossings` ran each block's shortest bench at ss and 0 °C, at ff, 100 °C and 0.665 V, and at both with the passives reversed (doc/crossings.rst). Ring B holds ±2.0 % on clkout at all four, the loop locks at the two where it ran, and the ring, buffer, divider and pump rows hold. Two figures miss there that hold at the corners, and each is listed: band 0 at ff_hot lies at 3.573 GHz against the frequency plan's 3.44 GHz (range_low holds), and temp_hold is 6.88 % at ff_hot_rc against 10 to 90 %. The model and loop benches and the preset block bench ran again at the crossings on the present 9.6 kohm filter (commit 36c0fb5), where every row holds: 3.97 and 6.42 MHz at N = 20 at ss_cold_rc and ff_hot_rc, the lowest and the highest of every condition run, 3.93 to 7.85 MHz over N = 14 to 24 with at least 59.2°, and a spur of -37.37 and -42.83 dBc on clkout (doc/loop.rst).

The clean-clone run at a6883af ended SIGNOFF OPEN with only listed items open, and its four planted faults were all caught. It took 88.2 minutes on 8 cores and 602.3 CPU minutes by `time`: 507.3 for the benches (track 116.6, injection 110.1, model 92.4, loop 88.3) and 93.1 for the faults. On this host each bench took about 2.2 times the CPU seconds of the run at 7899a03 (278.2 CPU minutes) for the same runs, and the two model runs of the filter-spread rows add 37.8. That is over the 150 CPU minutes of the budget and over the 120 minutes that a machine of 2 cores allows (ci_cpu, listed). `make test` prints each bench's and each fault's CPU minutes, and their history is in doc/notes/ci-cpu-time.rst.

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
| `make budget` | the jitter estimate at ss by source beside the plan's budget, from the jitter bench's recorded figures in `doc/jitter_ss.txt` |
| `signoff sim signoff/talring.toml track --corner tt` | the track bench: the track flop's sign after a gap of 16 periods for ring B 0.05 % fast and slow at N = 14, 20 and 24, with the skew of the sample |
| `make temp-trim` | ring B at tt and N = 20 with trim_b found by the search's last stage at 0 °C and held at 100 °C, and the reverse, with the spur at each end, outside CI (about 45 CPU minutes) |
| `make mismatch CORNER=tt SEEDS=16` | each device group's share of the mismatch between the rings, outside CI |
| `make loop-full CORNER=tt` | the whole top on transistors through the settling time in one run, over two CPU hours, outside CI |
| `make wires2x` | every bench at tt, ss and ff with the wire loads doubled, beside the sign-off run in `build/signoff` (`REF=` names another `values.csv`; without one the command runs the benches at wirescale 1 first), then the two capacitance margins at ss and the table in `doc/wires2x.rst`, outside CI (about five and a half CPU hours with a reference run) |
| `make flow` | the controller through the stock OpenROAD flow for asap7 and its routed database timed at the slow and fast libraries with a 5 % derate (about 14 CPU minutes on two threads) |
| `make flow-plot` | `doc/img/controller_routed.png` from the GDS of the last `make flow`, drawn with the klayout module of `$PYTHON_EXE` |
| `make crossings` | each block's shortest bench at the four crossings of supply, temperature and passives, and one table, outside CI (about four and a half CPU hours) |
| `make datasheet` | `doc/datasheet.rst` from the sign-off run in `build/signoff/talring` (`RUN=` names another folder, `REF_RUN=` the run and its commit) with the pins, registers, start-up, every row at tt, ss and ff with its margin, the jitter by source and the plots, and fails without writing on a missing or garbled input or plot |

`.ci/run` installs Icarus Verilog and Verilator where they are missing, checks the tools, the kit and the OpenROAD flow in `$FLOW_HOME`, installs the Python packages into `build/venv` and calls `make test`.

`make test` runs signoff with `-j JOBS`, the number of cores unless set, and each ring, injection and buffer run keeps `TALRING_WORKERS` ngspice runs going at once (2 unless set), at nice 10.

## Dependencies

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | every simulation |
| ASAP7 kit under `$PDK_ROOT` (default `/opt/pdk`) | BSIM-CMG models (`models/ngspice`, `models/osdi/bsimcmg.osdi`) |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the logic bench, the reset test and the model runs of the model and loop benches |
| Verilator 5 | lint of the controller |
| OpenROAD flow scripts in `$FLOW_HOME` (default `/opt/orfs/flow`), with OpenROAD and Yosys (slang front end) | the controller's synthesis, placement, routing and timing; its `make lvs` fails as installed and is not run |
| KLayout's Python module in `$PYTHON_EXE` | the plot of the routed controller |
| signoff | the project's sign-off; it is a tool the project needs and is not part of it |
| Python 3.11 with numpy, pytest, matplotlib (`requirements.txt`) | bench scripts, measurements, plots |

## Sign-off

`signoff run signoff/talring.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits in `signoff/talring.limits.toml`, plus the project's own rows temp_hold, params_file, track_errors, transistor_count and the replica loop's bandwidth and margin at ff with R and C 20 % high and at ss with R and C 20 % low in `signoff/talring.toml`. Four planted faults, each a patch under `tests/faults/` with its `[[fault]]` entry, show that the run catches a slip in the pump, the output buffer, the controller's reset and the controller's SDC (doc/faults.rst). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed, with its reason, in `signoff/pending`, which `make test` prints after the run.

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
| `doc/jitter.rst` | the jitter bench and the estimate by source |
| `doc/datasheet.rst` | the integrator's datasheet, generated by `make datasheet` from a sign-off run |
| `doc/faults.rst` | the planted faults, the rows that catch them and their cost |
| `doc/design_review.rst` | faults found in the plan, their fixes and the runs that cover them |
| `doc/notes/` | design failures met on the way, with cause and fix |
