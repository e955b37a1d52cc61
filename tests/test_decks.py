from talring.decks import bias_lines


def test_bias_lines_keep_the_seeded_order():
    names = [line.split()[0] for line in bias_lines()]
    assert names == ["iiref", "riref", "ciref", "xbias", "rmid1", "rmid2", "xvtoi"]


def test_bias_lines_name_every_local_net_with_the_suffix():
    lines = bias_lines("_3")
    assert lines[0] == "iiref_3 iref_3 0 20u"
    assert lines[3] == "xbias_3 iref_3 pbias_3 nbias_3 vdd 0 bias"
    assert lines[6] == "xvtoi_3 vctrl vmid_3 pfine_3 pbias_3 vdd 0 vtoi"
    for line in lines:
        nets = line.split()[1:]
        assert all(net.endswith("_3") or net in ("0", "vdd", "vctrl") for net in nets
                   if not net[0].isdigit() and not net.startswith("{") and net not in ("bias", "vtoi"))


def test_bias_lines_take_the_divider_value():
    lines = bias_lines("_0", "{1meg*rscale}")
    assert lines[4] == "rmid1_0 vdd vmid_0 {1meg*rscale}"
    assert lines[5] == "rmid2_0 vmid_0 0 {1meg*rscale}"
    assert bias_lines()[4] == "rmid1 vdd vmid 1meg"
