"""Search logic through the stock flow"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from navrell.bench import ROOT, BenchError, environment, progress, report  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
STEPS = Path("ihp-sg13g2") / "cal_search" / "base"
CORNERS = ("slow", "fast")


def read_report(path):
    if not path.is_file():
        raise BenchError(f"the flow left no {path.name} in {path.parent}")
    return path.read_text(errors="replace")


def section(text, title):
    """Body of one section of the flow's final report, between its heading and the next rule."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == title:
            body = []
            for later in lines[index + 2:]:
                if later.startswith("====="):
                    break
                body.append(later)
            return "\n".join(body)
    raise BenchError(f"the final report has no section '{title}'")


def path_slacks(text):
    """Corner and slack of each path in a report_checks section."""
    paths = []
    for block in re.split(r"^Startpoint:", text, flags=re.M)[1:]:
        corner = re.search(r"^Corner: (\S+)\s*$", block, re.M)
        slack = re.search(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)", block, re.M)
        if not corner or not slack:
            raise BenchError("a path in the final report has no corner or no slack line")
        if corner.group(1) not in CORNERS:
            raise BenchError(f"a path in the final report is timed at corner {corner.group(1)}, not slow or fast")
        try:
            value = float(slack.group(1))
        except ValueError:
            raise BenchError(f"slack '{slack.group(1)}' in the final report is not a number") from None

        # Refuse a missed path whose slack prints as zero, since the report's two decimals round
        # a miss under 5 ps to 0.00.
        if slack.group(2) == "VIOLATED" and value >= 0:
            raise BenchError(f"a path is VIOLATED but its slack prints as {slack.group(1)}")
        paths.append((corner.group(1), value))
    if not paths:
        raise BenchError("a report_checks section of the final report holds no path")
    return paths


def worst_slack(text, delay):
    """Least slack of the final report's worst paths, over every path group and both corners."""
    paths = path_slacks(section(text, f"finish report_checks -path_delay {delay}"))
    return min(paths, key=lambda path: path[1])


def last_violation_count(log_text):
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise BenchError("the detailed route log gives no number of violations")
    return int(counts[-1])


def listed_violations(drc_text):
    return sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))


def route_violations(log_text, drc_text):
    """Router violations left after detailed routing, which its log and its report must agree on."""
    counted = last_violation_count(log_text)
    listed = listed_violations(drc_text)
    if counted != listed:
        raise BenchError(f"the router's log counts {counted} violations but its report lists {listed}")
    return counted


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise BenchError("FLOW_HOME is not set")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=2"]
    log_path = work / "flow.log"
    with open(log_path, "w") as log, subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE,
                                                      stderr=subprocess.STDOUT, text=True) as flow:
        for line in flow.stdout:
            log.write(line)
            if line.startswith("Running "):
                progress(line.strip())
            elif "scripts/synth.sh " in line:
                progress(f"Running {Path(line.split()[1]).name}, synthesis")
    if flow.returncode != 0:
        raise BenchError(f"the flow stopped with exit code {flow.returncode}; see {log_path}")


def main():
    folder, _, _ = environment()

    # clear the work folder
    work = folder / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # run the flow
    progress(f"running the stock flow on cal_search in {work}")
    start = time.monotonic()
    run_flow(work)
    progress(f"flow finished in {time.monotonic() - start:.0f} s")

    # read the final reports
    reports = work / "reports" / STEPS
    violations = route_violations(read_report(work / "logs" / STEPS / "5_2_route.log"),
                                  read_report(reports / "5_route_drc.rpt"))
    final = read_report(reports / "6_finish.rpt")
    setup_corner, setup = worst_slack(final, "max")
    hold_corner, hold = worst_slack(final, "min")
    progress(f"worst setup path at the {setup_corner} corner, worst hold path at the {hold_corner} corner")

    report("route_violations", violations)
    report("setup_slack_ns", setup)
    report("hold_slack_ns", hold)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
