import pytest

from talring.cpu_report import ReportError, bench_seconds, collect, table


def write_log(folder, bench, run, text):
    path = folder / bench / run / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def test_last_cpu_line_is_taken(tmp_path):
    log = write_log(tmp_path, "ring", "tt", "fmin_ghz = 2.8\ncpu_s = 12\ncpu_s = 120.5\n")
    assert bench_seconds(log) == 120.5


def test_sums_per_bench_and_total(tmp_path):
    write_log(tmp_path, "ring", "tt", "cpu_s = 60\n")
    write_log(tmp_path, "ring", "ss", "cpu_s = 180\n")
    write_log(tmp_path, "loop", "tt", "cpu_s = 600\n")
    runs = collect(tmp_path)
    assert runs == {("ring", "tt"): 60.0, ("ring", "ss"): 180.0, ("loop", "tt"): 600.0}
    text = table(runs)
    assert "ring             4.0" in text
    assert "loop            10.0" in text
    assert text.endswith("total CPU minutes: 14.0")


def test_missing_cpu_figure_fails(tmp_path):
    log = write_log(tmp_path, "ring", "tt", "fmin_ghz = 2.8\n")
    with pytest.raises(ReportError, match="no cpu_s"):
        bench_seconds(log)


def test_garbled_cpu_figure_fails(tmp_path):
    log = write_log(tmp_path, "ring", "tt", "cpu_s = fast\n")
    with pytest.raises(ReportError, match="unreadable"):
        bench_seconds(log)


def test_missing_folder_and_empty_folder_fail(tmp_path):
    with pytest.raises(ReportError, match="no sign-off results"):
        collect(tmp_path / "absent")
    with pytest.raises(ReportError, match="no bench logs"):
        collect(tmp_path)


def test_cpu_figure_with_a_note(tmp_path):
    log = write_log(tmp_path, "jitter", "ss", "cpu_s = 395.4 (CPU seconds of the bench)\n")
    assert bench_seconds(log) == 395.4
    log = write_log(tmp_path, "jitter", "tt", "cpu_s = 395.4 seconds\n")
    with pytest.raises(ReportError, match="no cpu_s"):
        bench_seconds(log)
