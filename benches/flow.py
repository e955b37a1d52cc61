import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from talring.flow import FlowError, figures  # noqa: E402


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    environment = dict(os.environ, TALRING_FLOW_WORK=str(work))
    log = work.parent / "flow.log"
    work.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        run = subprocess.run(["sh", str(ROOT / "flow" / "run.sh")], env=environment, stdout=handle,
                             stderr=subprocess.STDOUT)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if run.returncode != 0:
        print(f"flow: flow/run.sh stopped with {run.returncode}, see {log}", file=sys.stderr)
        return 1
    try:
        result = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name in sorted(result):
        value = result[name]
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
