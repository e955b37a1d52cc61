import pytest

from talring import margins
from talring.margins import MarginError, limit_text, load_config, margin, read_values, worst

LOW = {"name": "range_high", "figure": "ring.fmax_ghz", "min": 6.0}
HIGH = {"name": "jitter", "figure": "jitter.rms_ps", "max": 4.0}
BAND = {"name": "loop_bandwidth", "figure": "model.bandwidth_mhz", "min": 3, "max": 8}


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_margin_is_signed_inside_the_limit():
    assert margin(LOW, 7.5) == pytest.approx(1.5)
    assert margin(LOW, 5.0) == pytest.approx(-1.0)
    assert margin(HIGH, 1.0) == pytest.approx(3.0)
    assert margin(HIGH, 5.0) == pytest.approx(-1.0)


def test_a_row_with_both_limits_takes_the_nearer_side():
    assert margin(BAND, 7.0) == pytest.approx(1.0)
    assert margin(BAND, 3.5) == pytest.approx(0.5)
    assert margin(BAND, 9.0) == pytest.approx(-1.0)
    assert margin(BAND, 2.0) == pytest.approx(-1.0)


def test_worst_is_the_least_margin_in_either_order():
    entries = [("tt", "tt", 8.7), ("ss", "ss", 7.4), ("ff", "ff", 9.4)]
    for order in (entries, entries[::-1]):
        chosen, least = worst(LOW, order)
        assert chosen[0] == "ss"
        assert least == pytest.approx(1.4)
    high = [("tt", "tt", 1.0), ("ss", "ss", 3.0)]
    for order in (high, high[::-1]):
        assert worst(HIGH, order)[0][0] == "ss"


def test_worst_of_a_band_row_picks_the_side_nearest_its_limit():
    entries = [("tt", "tt", 6.75), ("ss", "ss", 4.93), ("ff", "ff", 7.69)]
    for order in (entries, entries[::-1]):
        chosen, least = worst(BAND, order)
        assert chosen[0] == "ff"
        assert least == pytest.approx(0.31)
    low = [("tt", "tt", 3.1), ("ff", "ff", 7.8)]
    for order in (low, low[::-1]):
        assert worst(BAND, order)[0][0] == "tt"


def test_worst_of_nothing_fails():
    with pytest.raises(MarginError, match="no figure"):
        worst(LOW, [])


def test_limit_text():
    assert limit_text(BAND) == ">= 3, <= 8"
    assert limit_text(HIGH) == "<= 4"


def test_values_are_read_by_row_with_corner_and_where(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                           "range_high,ss,7.426,GHz,schematic\n"
                           "band_overlap_wires2x,tt wirescale=2.0,69.95,%,schematic\n"
                           "temp_hold,tt,17.63,%,schematic\n"
                           "temp_hold,tt,74.35,%,schematic\n")
    values = read_values(path)
    assert values["range_high"] == [("ss", "ss", 7.426)]
    assert values["band_overlap_wires2x"] == [("tt", "tt wirescale=2.0", 69.95)]
    assert [entry[2] for entry in values["temp_hold"]] == [17.63, 74.35]


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(MarginError, match="missing"):
        read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("line", ["range_high,ss,fast,GHz,schematic",
                                  "range_high,ss,7.4,GHz",
                                  "range_high,,7.4,GHz,schematic",
                                  "range_high,ss,nan,GHz,schematic",
                                  "range_high,ss,7.4,GHz,schematic,extra"])
def test_garbled_values_line_fails(tmp_path, line):
    path = write(tmp_path, "row,where,value,unit,netlist\nrange_low,tt,2.7,GHz,schematic\n" + line + "\n")
    with pytest.raises(MarginError, match="line 3"):
        read_values(path)


def test_wrong_header_or_empty_file_fails(tmp_path):
    with pytest.raises(MarginError, match="header"):
        read_values(write(tmp_path, "name,corner,value\nrange_low,tt,2.7\n"))
    with pytest.raises(MarginError, match="no figures"):
        read_values(write(tmp_path, "row,where,value,unit,netlist\n"))


def test_config_reads_its_include_in_order(tmp_path):
    (tmp_path / "signoff").mkdir()
    write(tmp_path, 'kind = "models"\n[[spec]]\nname = "a"\nfigure = "ring.x"\nmin = 1\n', "signoff/limits.toml")
    write(tmp_path, 'include = "signoff/limits.toml"\n[[bench]]\nname = "ring"\ncommand = "true"\n'
                    '[[spec]]\nname = "b"\nfigure = "ring.y"\nmax = 0\n', "signoff/top.toml")
    benches, rows = load_config("signoff/top.toml", tmp_path)
    assert [row["name"] for row in rows] == ["a", "b"]
    assert [bench["name"] for bench in benches] == ["ring"]


def test_config_row_without_a_limit_or_a_missing_include_fails(tmp_path):
    write(tmp_path, '[[spec]]\nname = "a"\nfigure = "ring.x"\n', "bad.toml")
    with pytest.raises(MarginError, match="without"):
        load_config("bad.toml", tmp_path)
    write(tmp_path, 'include = "absent.toml"\n', "top.toml")
    with pytest.raises(MarginError, match="missing"):
        load_config("top.toml", tmp_path)


TABLE_HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def test_table_rows_by_column(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE_HEAD + "| a row | at most 8 | 7.69 | MHz | ff | 4.9 | 7.69 | met on the schematic |\n")
    rows = margins.read_table(path)
    assert rows == [{"Row": "a row", "Limit": "at most 8", "Worst": "7.69", "Unit": "MHz", "Where": "ff",
                     "Least": "4.9", "Greatest": "7.69", "Status": "met on the schematic"}]
    path.write_text(TABLE_HEAD)
    assert margins.read_table(path) == []


@pytest.mark.parametrize("text", [TABLE_HEAD.replace("Worst", "Value"),
                                  TABLE_HEAD + "| a row | at most 8 | 7.69 | MHz |\n",
                                  TABLE_HEAD.replace("|---|---|", "| x |---|", 1),
                                  "a row, not a table\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(margins.MarginError):
        margins.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(margins.MarginError):
        margins.read_table(tmp_path / "table.md")
