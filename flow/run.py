import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
FLOW = PROJECT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "cp_ctrl.sdc"
STA_SCRIPT = FLOW / "sta.tcl"

PLATFORM = "ihp-sg13g2"
DESIGN = "cp_ctrl"
VARIANT = "base"
STAGE_FOLDERS = ("logs", "objects", "reports", "results")
TOOLS = ("make", "yosys", "openroad", "klayout")
# Timing reads the kit's own Liberty, a later release than the copy in the ORFS platform that the flow
# repairs against.
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

DRC_METRIC = "detailedroute__route__drc_errors"
DIE_METRIC = "finish__design__die__area"
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
SLACK = re.compile(r"^slack (setup|hold) (\S+)\s*$", re.MULTILINE)
# OpenSTA reports an unconstrained design with a slack of about 1e30
SLACK_LIMIT = 1e6


class FlowError(RuntimeError):
    pass


def stage_folder(work, kind):
    return Path(work, kind, PLATFORM, DESIGN, VARIANT)


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"report {path} is missing")
    return path.read_text()


def metric(text, name, source):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source} is not JSON: {error}") from None
    if name not in metrics:
        raise FlowError(f"{source} has no {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source} gives {name} as {value!r}, not a number")
    return value


def route_violations(metrics_text, drc_text, source="5_2_route.json"):
    count = metric(metrics_text, DRC_METRIC, source)
    if count != int(count) or count < 0:
        raise FlowError(f"{source} gives {DRC_METRIC} as {count}, not a count")
    listed = len(DRC_ENTRY.findall(drc_text))
    if listed != count:
        raise FlowError(f"{source} counts {int(count)} routing violations but 5_route_drc.rpt lists {listed}")
    return int(count)


def die_area(metrics_text, source="6_report.json"):
    area = metric(metrics_text, DIE_METRIC, source)
    if area <= 0:
        raise FlowError(f"{source} gives a die area of {area}")
    return area


def corner_slacks(text, corner="sta"):
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise FlowError(f"{corner}: the {kind} slack is printed twice")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if math.isnan(number):
            raise FlowError(f"{corner}: the {kind} slack {value!r} is not a number")
        if abs(number) > SLACK_LIMIT:
            raise FlowError(f"{corner}: the {kind} slack is {value}, so no path of that kind is timed")
        found[kind] = number
    missing = [kind for kind in ("setup", "hold") if kind not in found]
    if missing:
        raise FlowError(f"{corner}: no {' or '.join(missing)} slack in the timing report")
    return found


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"{', '.join(missing)} not found on PATH")
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise FlowError(f"{variable} is not set")
    makefile = Path(os.environ["FLOW_HOME"], "Makefile")
    if not makefile.is_file():
        raise FlowError(f"no ORFS Makefile at {makefile}")
    return makefile


def liberty(corner):
    path = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", LIBERTY[corner])
    if not path.is_file():
        raise FlowError(f"the {corner} Liberty {path} is missing")
    return path


def tail(path, count=20):
    return "\n".join(Path(path).read_text(errors="replace").splitlines()[-count:])


def run_flow(makefile, work):
    for kind in STAGE_FOLDERS:
        shutil.rmtree(work / kind, ignore_errors=True)

    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1"]
    environment = dict(os.environ, NUM_CORES="1", TMPDIR="/tmp")
    log = work / "flow.log"
    with log.open("w") as stream:
        result = subprocess.run(command, cwd=work, env=environment, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode:
        raise FlowError(f"the flow stopped with exit code {result.returncode} ({log}):\n{tail(log)}")


def time_corner(work, corner):
    results = stage_folder(work, "results")
    environment = dict(os.environ, TMPDIR="/tmp",
                       CP_CTRL_LIBERTY=str(liberty(corner)),
                       CP_CTRL_ODB=str(results / "6_final.odb"),
                       CP_CTRL_SPEF=str(results / "6_final.spef"),
                       CP_CTRL_SDC=str(SDC))
    for name in ("CP_CTRL_ODB", "CP_CTRL_SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"{environment[name]} is missing")

    log = work / f"sta_{corner}.log"
    with log.open("w") as stream:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], cwd=work,
                                env=environment, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode:
        raise FlowError(f"OpenROAD timing at the {corner} corner stopped with exit code {result.returncode} "
                        f"({log}):\n{tail(log)}")
    return corner_slacks(log.read_text(), corner)


def figures(work):
    logs = stage_folder(work, "logs")
    reports = stage_folder(work, "reports")
    violations = route_violations(read_report(logs / "5_2_route.json"), read_report(reports / "5_route_drc.rpt"),
                                  str(logs / "5_2_route.json"))
    area = die_area(read_report(logs / "6_report.json"), str(logs / "6_report.json"))

    slacks = {corner: time_corner(work, corner) for corner in LIBERTY}
    for corner, slack in slacks.items():
        print(f"{corner} corner: setup slack {slack['setup']:.3f} ns, hold slack {slack['hold']:.3f} ns",
              file=sys.stderr)
    return {
        "route_violations": violations,
        "setup_slack_ns": min(slack["setup"] for slack in slacks.values()),
        "hold_slack_ns": min(slack["hold"] for slack in slacks.values()),
        "area_um2": area,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="cp_ctrl through the ORFS flow for ihp-sg13g2")
    parser.add_argument("--work", type=Path, help="work folder (default: $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--report-only", action="store_true", help="read an earlier run in the work folder")
    arguments = parser.parse_args(argv)

    work = arguments.work or Path(os.environ.get("SIGNOFF_DIR") or PROJECT / "build" / "flow")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    try:
        makefile = check_tools()
        if not arguments.report_only:
            run_flow(makefile, work)
        results = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {results['route_violations']}")
    print(f"setup_slack_ns = {results['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {results['hold_slack_ns']:.4f}")
    print(f"area_um2 = {results['area_um2']:.1f}")
    print(f"flow and timing took {time.monotonic() - start:.0f} s in {work}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
