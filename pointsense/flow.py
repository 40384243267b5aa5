import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys

from pointsense.wrdata import printed_figure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SLACK_SCRIPT = os.path.join(ROOT, "flow", "slack.tcl")
PLATFORM = "ihp-sg13g2"
DESIGN = "sense_gain_ctrl"
CORNERS = ("slow", "fast")
SLACK_FIGURES = tuple(f"{check}_slack_{corner}_ns" for corner in CORNERS for check in ("setup", "hold"))
NO_PATH_NS = 1e6  # OpenSTA reports an unconstrained corner as a slack near 1e30
FLOW_MINUTES = 30
CORES = 2


def read_slacks(text):
    """The four slack figures that flow/slack.tcl prints, each exactly once."""
    slacks = {}
    for name in SLACK_FIGURES:
        value = printed_figure(text, name, "the timing run's output")
        if abs(value) >= NO_PATH_NS:
            raise ValueError(f"{name} = {value:g}: no path was timed")
        slacks[name] = value
    errors = re.findall(r"^\[ERROR.*$", text, re.MULTILINE)
    if errors:
        raise ValueError(f"the timing run reported {errors[0]}")
    return slacks


def route_violations(metrics_path, report_path):
    """Routing DRC violations of the last detailed-routing pass.

    The count is read from the step's metrics and from its DRC report, and the two must agree.
    """
    with open(metrics_path) as handle:
        metrics = json.load(handle)
    if "detailedroute__route__drc_errors" not in metrics:
        raise ValueError(f"{metrics_path} holds no detailedroute__route__drc_errors")
    count = metrics["detailedroute__route__drc_errors"]
    if not isinstance(count, int) or count < 0:
        raise ValueError(f"detailedroute__route__drc_errors = {count!r} is not a count")
    with open(report_path) as handle:
        listed = sum(1 for line in handle if line.lstrip().startswith("violation type:"))
    if listed != count:
        raise ValueError(f"the metrics give {count} routing violations, {report_path} lists {listed}")
    return count


def make(folder, targets, log_name):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", f"NUM_CORES={CORES}"] + targets
    with open(os.path.join(folder, log_name), "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                timeout=FLOW_MINUTES * 60)
    if result.returncode != 0:
        raise ValueError(f"{' '.join(targets)} stopped with exit status {result.returncode}, "
                         f"see {os.path.join(folder, log_name)}")
    with open(os.path.join(folder, log_name)) as log:
        return log.read()


def run(folder):
    """Synthesise, place and route the logic, then time it at each corner."""
    work = os.path.join(folder, "orfs")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    make(work, ["finish"], "flow.log")
    slacks = read_slacks(make(work, ["run", f"RUN_SCRIPT={SLACK_SCRIPT}", "RUN_LOG_NAME_STEM=slack"],
                              "slack.log"))
    violations = route_violations(
        os.path.join(work, "logs", PLATFORM, DESIGN, "base", "5_2_route.json"),
        os.path.join(work, "reports", PLATFORM, DESIGN, "base", "5_route_drc.rpt"))
    return violations, slacks


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m pointsense.flow")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv[1:])
    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder or not os.environ.get("FLOW_HOME"):
        print("the flow needs FLOW_HOME and a run folder (--out or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        violations, slacks = run(os.path.abspath(folder))
    except (ValueError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"violations = {violations}")
    for name, value in slacks.items():
        print(f"{name} = {value:.4f}")
    print(f"flow_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
