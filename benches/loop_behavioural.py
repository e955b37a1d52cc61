import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from talring import measure, pll, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REF_PERIOD = 4e-9
VDD = 0.7

DECK = """* behavioural replica loop
.param vdd={vdd} mismatch=0 wirescale=1 rscale=1 cscale=1
.include {models}
.include {root}/analog/behavioural/ring_model.sp
.include {root}/analog/behavioural/divider_model.sp

Vdd vdd 0 {{vdd}}
Vhigh high 0 {{vdd}}
Vref refin 0 pwl({ref_pwl})
Nrefp ref refin high high pmos_lvt nfin=2 delvtrand=0
Nrefn ref refin 0 0 nmos_lvt nfin=2 delvtrand=0
Cref ref 0 1f
Cdiv div 0 1f

* detector
.model detector_sense adc_bridge(in_low={{vdd/2-1m}} in_high={{vdd/2+1m}} rise_delay=1p fall_delay=1p)
Asense [ref div] [dref ddiv] detector_sense
.model detector_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
.model detector_reset d_and(rise_delay=30p fall_delay=10p input_load=1f)
.model detector_one d_pullup(load=1f)
Aone one detector_one
Aup one dref NULL reset dup dupb detector_flop
Adn one ddiv NULL reset ddn ddnb detector_flop
Areset [dup ddn] reset detector_reset
.model detector_drive dac_bridge(out_low=0 out_high={{vdd}} t_rise=10p t_fall=10p)
Adrive [dup ddn] [up dn] detector_drive

* pump and filter
Bpump 0 vctrl I={icp}*(v(up)-v(dn))/{{vdd}}
R1 vctrl vc1 {{16k*rscale}}
C1 vc1 0 {{9.5p*cscale}}
C2 vctrl 0 {{0.43p*cscale}}

* fine current, 2.5 lsb across the pair
Nfine1 pfine pfine fine_mid vdd pmos_lvt nfin=4 delvtrand=0
Nfine2 fine_mid pfine vdd vdd pmos_lvt nfin=4 delvtrand=0
Bfine pfine 0 I={tail}*0.5*(1+tanh((v(vctrl)-{{vdd/2}})/{spread}))

Xring {coarse} 0 0 0 0 0 0 0 pfine 0 outp outn vring vdd 0 ring_model swing={{vdd}}
Xdivider outp {ratio} div vdd 0 divider_model

.ic v(vctrl)={vstart} v(vc1)={vstart}
.option method=trap minbreak=1e-15
.tran 1p {tstop} 0 {step}
.save v(ref) v(div) v(vctrl)
.end
"""


def bits(value, width, high):
    return " ".join(high if (value >> bit) & 1 else "0" for bit in reversed(range(width)))


def reference_pwl(first_edge, tstop, edge=15e-12):
    points = [(0.0, VDD)]
    time = first_edge
    while time < tstop:
        # the inverter turns a falling pwl edge into a rising reference edge
        points += [(time - edge / 2, VDD), (time + edge / 2, 0.0),
                   (time + REF_PERIOD / 2 - edge / 2, 0.0), (time + REF_PERIOD / 2 + edge / 2, VDD)]
        time += REF_PERIOD
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def main():
    parser = argparse.ArgumentParser(description="behavioural replica loop at tt")
    parser.add_argument("--folder", default="/tmp/loop/behavioural")
    parser.add_argument("--band", type=int, default=14)
    parser.add_argument("--ratio", type=int, default=20)
    parser.add_argument("--vstart", type=float, default=0.35)
    parser.add_argument("--first-edge", type=float, default=1.1e-9)
    parser.add_argument("--tstop", type=float, default=600e-9)
    parser.add_argument("--step", type=float, default=2e-12)
    arguments = parser.parse_args()

    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("PDK_ROOT is not set")
    icp = pll.pump_current(3)
    deck = DECK.format(vdd=VDD, models=f"{root}/asap7/models/ngspice/7nm_TT.pm", root=ROOT,
                       ref_pwl=reference_pwl(arguments.first_edge, arguments.tstop),
                       icp=icp, tail=25e-6, spread=0.1,
                       coarse=bits(arguments.band, 5, "vdd"), ratio=bits(arguments.ratio, 5, "vdd"),
                       vstart=arguments.vstart, tstop=arguments.tstop, step=arguments.step)
    try:
        plot = spice.run(deck, arguments.folder, "loop_behavioural", arguments.tstop)[-1]
        t = plot["time"]
        ref = measure.crossings(t, plot["v(ref)"], VDD / 2)
        div = measure.crossings(t, plot["v(div)"], VDD / 2)
        error = measure.lock_error(ref, div, 10)
    except (spice.SimulationError, ValueError, KeyError) as failure:
        sys.exit(f"loop_behavioural: {failure}")

    np.savetxt(Path(arguments.folder) / "loop_behavioural.txt",
               np.column_stack([t, plot["v(vctrl)"]]), header="time vctrl")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"lock_error_ps = {error * 1e12:.2f}")
    print(f"lock_vctrl_v = {plot['v(vctrl)'][-1]:.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
