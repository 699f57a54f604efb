"""Flow bench: pontune_cal through the stock OpenROAD flow, then its violations and worst slack."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import flow_reports  # noqa: E402
from model.flow_reports import ReportError  # noqa: E402

STAGE = Path("sky130hd/pontune_cal/base")

# reports read, under the flow's work folder
ROUTE_DRC = Path("reports") / STAGE / "5_route_drc.rpt"  # detailed router's DRC markers
ROUTE_LOG = Path("logs") / STAGE / "5_2_route.log"  # antenna check after detailed routing
FINISH = Path("reports") / STAGE / "6_finish.rpt"  # max slew, fanout, cap, setup and hold violation counts
CORNER_SLACK = Path("reports") / STAGE / "6_finish_corners.rpt"  # worst slack of each corner


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def last_error(log):
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if "ERROR" in line or "Error" in line]
    return errors[-1][:160] if errors else "no error line in the log"


def run_flow(work):
    log = work / "flow.log"
    with log.open("w") as output:
        result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"flow step failed (exit {result.returncode}, {log}): {last_error(log)}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # The stock flow's lvs target fails as installed, so the flow stops at finish.
    print("note: LVS is not run, because the stock flow's make lvs fails as installed")
    run_flow(work)

    try:
        drc = flow_reports.route_drc_count(work / ROUTE_DRC)
        antenna = flow_reports.antenna_count(work / ROUTE_LOG)
        counts = flow_reports.finish_violation_counts(work / FINISH)
        slacks = flow_reports.corner_slacks(work / CORNER_SLACK)
    except ReportError as error:
        fail(str(error))

    for corner, slack in slacks.items():
        print(f"note: {corner} corner: setup slack {slack['setup']:.4f} ns, hold slack {slack['hold']:.4f} ns")
    print(f"note: routing DRC {drc}, antenna nets {antenna}, "
          + ", ".join(f"{name} {count}" for name, count in counts.items()))

    setup, hold = flow_reports.worst_slacks(slacks)
    print(f"violations = {drc + antenna + sum(counts.values())}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
