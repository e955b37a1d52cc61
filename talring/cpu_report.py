import re
import sys
from pathlib import Path

# a figure may carry a note in parentheses after its value, as the benches print them
CPU_LINE = re.compile(r"^cpu_s\s*=\s*(\S+)(?:\s+\(.*\))?\s*$")


class ReportError(RuntimeError):
    pass


def bench_seconds(log):
    """CPU seconds that one bench run printed as its last cpu_s figure."""
    log = Path(log)
    if not log.is_file():
        raise ReportError(f"missing bench log: {log}")
    seconds = None
    for line in log.read_text(errors="replace").splitlines():
        match = CPU_LINE.match(line.strip())
        if match:
            try:
                seconds = float(match.group(1))
            except ValueError:
                raise ReportError(f"{log}: unreadable cpu_s value '{match.group(1)}'") from None
    if seconds is None:
        raise ReportError(f"{log}: the bench printed no cpu_s")
    if not seconds >= 0:
        raise ReportError(f"{log}: cpu_s of {seconds} is not a time")
    return seconds


def collect(spec_folder):
    """CPU seconds of every bench run under a signoff spec folder, by (bench, run)."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise ReportError(f"no sign-off results in {spec_folder}")
    runs = {}
    for log in sorted(spec_folder.glob("*/*/command.log")):
        runs[(log.parent.parent.name, log.parent.name)] = bench_seconds(log)
    if not runs:
        raise ReportError(f"no bench logs under {spec_folder}")
    return runs


def collect_faults(faults_folder):
    """CPU seconds of every bench run that a planted fault made, by (fault, bench, run).

    signoff reruns a fault's row in FAULTS/NAME/run, a sign-off folder of its own.
    """
    faults_folder = Path(faults_folder)
    if not faults_folder.is_dir():
        raise ReportError(f"no fault runs in {faults_folder}")
    runs = {}
    for fault in sorted(path for path in faults_folder.iterdir() if path.is_dir()):
        spec = fault / "run" / "spec"
        if not spec.is_dir():
            raise ReportError(f"the fault run {fault.name} left no sign-off results in {spec}")
        for (bench, run), seconds in collect(spec).items():
            runs[(fault.name, bench, run)] = seconds
    if not runs:
        raise ReportError(f"no fault runs in {faults_folder}")
    return runs


def table(runs, fault_runs=None):
    lines = ["bench CPU minutes, each run:"]
    benches = {}
    for (bench, run), seconds in sorted(runs.items()):
        lines.append(f"  {bench:<12} {run:<24} {seconds / 60:7.1f}")
        benches[bench] = benches.get(bench, 0.0) + seconds
    lines.append("bench CPU minutes, all runs:")
    for bench, seconds in sorted(benches.items()):
        lines.append(f"  {bench:<12} {seconds / 60:7.1f}")
    total = sum(runs.values())
    if fault_runs is None:
        lines.append(f"total CPU minutes: {total / 60:.1f}")
        return "\n".join(lines)

    lines.append(f"benches, CPU minutes: {total / 60:.1f}")
    lines.append("planted faults, CPU minutes of their bench runs:")
    faults = {}
    for (fault, bench, run), seconds in sorted(fault_runs.items()):
        lines.append(f"  {fault:<20} {bench:<12} {run:<16} {seconds / 60:7.1f}")
        faults[fault] = faults.get(fault, 0.0) + seconds
    for fault, seconds in sorted(faults.items()):
        lines.append(f"  {fault:<20} {'all runs':<29} {seconds / 60:7.1f}")
    lines.append(f"faults, CPU minutes: {sum(faults.values()) / 60:.1f}")
    lines.append(f"total CPU minutes: {(total + sum(faults.values())) / 60:.1f}")
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m talring.cpu_report SPEC_FOLDER [FAULTS_FOLDER]", file=sys.stderr)
        return 2
    try:
        print(table(collect(argv[1]), collect_faults(argv[2]) if len(argv) == 3 else None))
    except ReportError as error:
        print(f"cpu report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
