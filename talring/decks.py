def bias_lines(suffix="", rmid="1meg"):
    """The reference current as the soc sinks it, bias, the vmid divider and vtoi, in this order.

    Every local net and element name takes the suffix, so several samples can
    share a deck. vdd and vctrl are the deck's own. The order is that of the
    seeded decks, whose mismatch draws follow the device order.
    """
    s = suffix
    return [f"iiref{s} iref{s} 0 20u",
            f"riref{s} iref{s} 0 1meg",
            f"ciref{s} iref{s} 0 50f",
            f"xbias{s} iref{s} pbias{s} nbias{s} vdd 0 bias",
            f"rmid1{s} vdd vmid{s} {rmid}",
            f"rmid2{s} vmid{s} 0 {rmid}",
            f"xvtoi{s} vctrl vmid{s} pfine{s} pbias{s} vdd 0 vtoi"]
