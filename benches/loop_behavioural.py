import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from talring import measure, pll, spice  # noqa: E402

REF_PERIOD = 4e-9
EDGE = 15e-12
GROUPS = ("ring", "buffer", "divider", "pump")

HEAD = """* replica loop, transistor groups: {groups}
.param mismatch=0
.include {header}
{cells}
.include {root}/analog/behavioural/ring_model.sp
.include {root}/analog/behavioural/divider_model.sp
.option method=trap minbreak=1e-15

Vdd vdd 0 {{vdd}}
Vbench vb 0 {{vdd}}
Vrefin refin 0 pwl({ref_pwl})
Nrefp ref refin vb vb pmos_lvt nfin=3 m=1 delvtrand=0
Nrefn ref refin 0 0 nmos_lvt nfin=3 m=1 delvtrand=0
Cw_ref ref 0 {{1f*wirescale}}
Cw_div div 0 {{1f*wirescale}}
Cw_vctrl vctrl 0 {{1f*wirescale}}
Cw_pfine pfine 0 {{1f*wirescale}}
{controls}
Xlpf vctrl vc1 0 lpf
"""

BIAS = """
* bias from the reference current
Iiref iref 0 20u
Riref iref 0 1meg
Ciref iref 0 50f
Xbias iref pbias nbias vdd 0 bias
Cw_pbias pbias 0 {1f*wirescale}
Cw_nbias nbias 0 {1f*wirescale}
"""

RING = {
    False: """
* fine current, {tail} A across the pair, and the ring model
Nfine1 fine_mid pfine vdd vdd pmos_lvt nfin=10 m=5 delvtrand=0
Nfine2 pfine pfine fine_mid vdd pmos_lvt nfin=10 m=5 delvtrand=0
Bfine pfine 0 I={tail}*0.5*(1+tanh((v(vctrl)-{{vdd/2}})/{spread}))
Xring {coarse} 0 0 0 0 0 0 0 pfine 0 outp outn vring vdd 0 ring_model
""",
    True: """
* vtoi and ring A
Rmid1 vdd vmid 1meg
Rmid2 vmid 0 1meg
Xvtoi vctrl vmid pfine pbias vdd 0 vtoi
Xring {coarse} 0 0 0 0 0 0 pbias pfine 0 outp outn vring vdd 0 ring
Cw_outp outp 0 {{1f*wirescale}}
Cw_outn outn 0 {{1f*wirescale}}
.ic v(outp)=0 v(outn)={{vdd/2}}
"""}

BUFFER = {
    False: """
Bbuffer clk 0 V={vdd}*0.5*(1+tanh((v(outp)-v(outn))/0.03))
""",
    True: """
Xbuffer outp outn clk vdd 0 buffer
Cw_clk clk 0 {1f*wirescale}
"""}

DIVIDER = {
    False: "Xdivider clk {ratio} div vdd 0 divider_model\n",
    True: "Xdivider clk {ratio} div vdd 0 divider\n"}

PUMP = {
    False: """
* detector and pump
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
Bpump 0 vctrl I={icp}*(v(up)-v(dn))/{{vdd}}
""",
    True: """
* detector and pump
Rhold hold 0 1k
Xpfd ref div hold up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb trim2 trim1 trim0 nbias pbias vctrl vdd 0 cp
Cw_up up 0 {{1f*wirescale}}
Cw_upb upb 0 {{1f*wirescale}}
Cw_dn dn 0 {{1f*wirescale}}
Cw_dnb dnb 0 {{1f*wirescale}}
"""}

TAIL = """
.ic v(vctrl)={vstart} v(vc1)={vstart}
.tran 1p {tstop} 0 {step}
.save v(ref) v(div) v(vctrl)
.end
"""


def bits(names, value):
    width = len(names)
    return [f"R{name} {name} {'vb' if (value >> (width - 1 - index)) & 1 else '0'} 1k"
            for index, name in enumerate(names)]


def reference_pwl(first_edge, tstop, vdd):
    points = [(0.0, vdd)]
    time = first_edge
    while time < tstop:
        # the inverter turns a falling pwl edge into a rising reference edge
        points += [(time - EDGE / 2, vdd), (time + EDGE / 2, 0.0),
                   (time + REF_PERIOD / 2 - EDGE / 2, 0.0), (time + REF_PERIOD / 2 + EDGE / 2, vdd)]
        time += REF_PERIOD
    return " ".join(f"{t:.9g} {v:g}" for t, v in points)


def deck(groups, header, netlist, vdd, band, ratio, vstart, first_edge, tstop, step):
    coarse = [f"coarse{bit}" for bit in range(4, -1, -1)]
    ratio_bits = [f"ratio{bit}" for bit in range(4, -1, -1)]
    controls = bits(coarse, band) + bits(ratio_bits, ratio) + bits(["trim2", "trim1", "trim0"], 3)
    text = HEAD.format(groups=", ".join(groups) or "none", header=header, root=ROOT,
                       cells=(f".include {netlist}\n.include {ROOT}/analog/ring.sp" if netlist
                              else f".include {ROOT}/analog/lpf.sp"), vdd=vdd,
                       ref_pwl=reference_pwl(first_edge, tstop, vdd), controls="\n".join(controls))
    if netlist:
        text += BIAS
    text += RING["ring" in groups].format(tail=125e-6, spread=0.11, coarse=" ".join(coarse))
    text += BUFFER["buffer" in groups].format(vdd=vdd)
    text += DIVIDER["divider" in groups].format(ratio=" ".join(ratio_bits))
    text += PUMP["pump" in groups].format(icp=pll.pump_current(3))
    text += TAIL.format(vstart=vstart, tstop=tstop, step=step)
    return text


def main():
    parser = argparse.ArgumentParser(description="replica loop at tt with behavioural and transistor blocks")
    parser.add_argument("--transistor", default="", help="comma-separated groups: " + ", ".join(GROUPS))
    parser.add_argument("--folder", default="/tmp/loop/behavioural")
    parser.add_argument("--band", type=int, default=10)
    parser.add_argument("--ratio", type=int, default=20)
    parser.add_argument("--vstart", type=float, default=0.35)
    parser.add_argument("--first-edge", type=float, default=1.1e-9)
    parser.add_argument("--tstop", type=float, default=600e-9)
    parser.add_argument("--step", type=float, default=2e-12)
    arguments = parser.parse_args()

    groups = [group for group in arguments.transistor.split(",") if group]
    unknown = set(groups) - set(GROUPS)
    if unknown:
        sys.exit(f"loop_behavioural: unknown groups {sorted(unknown)}")
    if groups:
        try:
            header, netlist = spice.signoff_inputs()
        except spice.SimulationError as error:
            sys.exit(f"loop_behavioural: {error}")
    else:
        root = os.environ.get("PDK_ROOT")
        if not root:
            sys.exit("loop_behavioural: PDK_ROOT is not set")
        folder = Path(arguments.folder)
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(f".include {root}/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n"
                          ".param vdd=0.7 rscale=1 cscale=1 wirescale=1\n")
        netlist = None

    vdd = 0.7
    text = deck(groups, header, netlist, vdd, arguments.band, arguments.ratio, arguments.vstart,
                arguments.first_edge, arguments.tstop, arguments.step)
    try:
        plot = spice.run(text, arguments.folder, "loop_behavioural", arguments.tstop)[-1]
        t = plot["time"]
        ref = measure.crossings(t, plot["v(ref)"], vdd / 2)
        div = measure.crossings(t, plot["v(div)"], vdd / 2)
        error = measure.lock_error(ref, div, 10)
    except (spice.SimulationError, ValueError, KeyError) as failure:
        sys.exit(f"loop_behavioural: {failure}")

    np.savez(Path(arguments.folder) / "loop_behavioural.npz", time=t, vctrl=plot["v(vctrl)"],
             ref_edges=ref, div_edges=div)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"lock_error_ps = {error * 1e12:.2f}")
    print(f"lock_vctrl_v = {plot['v(vctrl)'][-1]:.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
