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

RESULTS_TABLE

## Running

Two commands do all the set-up and run the design:

```
make loop CORNER=tt     # the closed loop on transistors at the typical corner
make test               # unit tests, the whole sign-off run, then the open items
```

`make bench BLOCK=ring CORNER=ss` prints frequency against coarse code and fine current for both rings at a corner. `make bench BLOCK=NAME CORNER=tt|ss|ff` runs the block bench of pfd, cp, preset, divider, buffer, pulsegen or track. `.ci/run` checks the tools, installs the Python packages into `build/venv` and calls `make test`.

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
