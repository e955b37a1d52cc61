import pytest

from talring.cpu_report import ReportError, bench_seconds, collect, collect_faults, main, table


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


def write_fault(folder, fault, bench, run, text):
    return write_log(folder / fault / "run" / "spec", bench, run, text)


def test_faults_are_summed_apart_and_in_the_total(tmp_path):
    write_log(tmp_path / "spec", "buffer", "tt", "cpu_s = 240\n")
    write_fault(tmp_path / "faults", "fault_circuit", "buffer", "tt", "duty_min_pct = 45\ncpu_s = 180\n")
    write_fault(tmp_path / "faults", "fault_circuit", "buffer", "ss", "cpu_s = 120\n")
    write_fault(tmp_path / "faults", "fault_logic", "logic", "tt", "cpu_s = 30\n")
    faults = collect_faults(tmp_path / "faults")
    assert faults == {("fault_circuit", "buffer", "tt"): 180.0, ("fault_circuit", "buffer", "ss"): 120.0,
                      ("fault_logic", "logic", "tt"): 30.0}
    text = table(collect(tmp_path / "spec"), faults)
    assert "benches, CPU minutes: 4.0" in text
    assert "faults, CPU minutes: 5.5" in text
    assert "fault_circuit        all runs                          5.0" in text
    assert "fault_logic          all runs                          0.5" in text
    assert text.endswith("total CPU minutes: 9.5")


def test_a_fault_without_its_run_or_cpu_figure_fails(tmp_path):
    with pytest.raises(ReportError, match="no fault runs"):
        collect_faults(tmp_path / "faults")
    (tmp_path / "faults" / "fault_flow").mkdir(parents=True)
    with pytest.raises(ReportError, match="fault_flow left no sign-off results"):
        collect_faults(tmp_path / "faults")
    (tmp_path / "faults" / "fault_flow").rmdir()
    write_fault(tmp_path / "faults", "fault_flow", "flow", "tt", "setup_slack_ns = -3.2\n")
    with pytest.raises(ReportError, match="no cpu_s"):
        collect_faults(tmp_path / "faults")


def test_main_takes_the_faults_folder_and_fails_without_it(tmp_path, capsys):
    write_log(tmp_path / "spec", "logic", "tt", "cpu_s = 60\n")
    assert main(["cpu_report", str(tmp_path / "spec")]) == 0
    assert capsys.readouterr().out.strip().endswith("total CPU minutes: 1.0")
    assert main(["cpu_report", str(tmp_path / "spec"), str(tmp_path / "faults")]) == 1
    assert "no fault runs" in capsys.readouterr().err
    write_fault(tmp_path / "faults", "fault_logic", "logic", "tt", "cpu_s = 120\n")
    assert main(["cpu_report", str(tmp_path / "spec"), str(tmp_path / "faults")]) == 0
    assert capsys.readouterr().out.strip().endswith("total CPU minutes: 3.0")
