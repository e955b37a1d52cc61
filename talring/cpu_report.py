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


def table(runs):
    lines = ["bench CPU minutes, each run:"]
    benches = {}
    for (bench, run), seconds in sorted(runs.items()):
        lines.append(f"  {bench:<12} {run:<24} {seconds / 60:7.1f}")
        benches[bench] = benches.get(bench, 0.0) + seconds
    lines.append("bench CPU minutes, all runs:")
    for bench, seconds in sorted(benches.items()):
        lines.append(f"  {bench:<12} {seconds / 60:7.1f}")
    lines.append(f"total CPU minutes: {sum(runs.values()) / 60:.1f}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m talring.cpu_report SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(collect(argv[1])))
    except ReportError as error:
        print(f"cpu report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
