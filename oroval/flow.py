import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "adc_digital.sdc"
STA_SCRIPT = ROOT / "flow" / "corner_sta.tcl"
CORNERS = ("slow", "fast")
NUM_CORES = 2

VIOLATION = "violation type:"
ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
LIBRARY = re.compile(r"^library: (\S+)\s*$", re.M)


class FlowError(RuntimeError):
    pass


# REPORT PARSING
def route_violations(report, log):
    """Violations in the detailed router's final DRC report, which must agree with the last count in its log."""
    count = 0
    for line in report.splitlines():
        if line.startswith(VIOLATION):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"unexpected line in the route DRC report: {line.strip()[:80]}")
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise FlowError("the detailed router's log gives no count of violations")
    # An empty report is also what a truncated one looks like, so the router's own count must agree.
    if int(counts[-1]) != count:
        raise FlowError(f"the route DRC report lists {count} violations, the router's log {counts[-1]}")
    return count


def slack(text):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"unreadable slack {text!r}") from None
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise FlowError(f"slack {text} means no constrained path")
    return value


def corner_slacks(text, library):
    """(setup, hold) worst slack in ns from one corner's STA log, which must have read that corner's library alone."""
    libraries = LIBRARY.findall(text)
    if libraries != [library]:
        raise FlowError(f"the STA log read {libraries or 'no library'}, not {library} alone")
    found = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in found:
            raise FlowError(f"the STA log gives the worst {kind} slack twice")
        found[kind] = slack(value)
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"the STA log gives no worst {kind} slack")
    return found["max"], found["min"]


def figures(violations, slacks):
    """The bench's figures in printing order, from the route count and each corner's (setup, hold) pair."""
    rows = [("route_violations", violations)]
    for corner in CORNERS:
        setup, hold = slacks[corner]
        rows += [(f"{corner}_setup_slack_ns", setup), (f"{corner}_hold_slack_ns", hold)]
    return rows


def read_figures(folders, libraries, sta_folder):
    """Figures from the flow's report and log folders and the STA logs written for each corner."""
    violations = route_violations((folders["REPORTS_DIR"] / "5_route_drc.rpt").read_text(),
                                  (folders["LOG_DIR"] / "5_2_route.log").read_text())
    slacks = {corner: corner_slacks((sta_folder / f"sta_{corner}.log").read_text(), library_name(libraries[corner]))
              for corner in CORNERS}
    return figures(violations, slacks)


def library_name(path):
    return Path(path).name.removesuffix(".lib")


# FLOW
def environment():
    # Yosys's abc stalls on a long TMPDIR when TERM is unset or dumb, as it is under signoff.
    return os.environ | {"TMPDIR": "/tmp"}


def make_command(work):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home!r}) holds no OpenROAD-flow-scripts Makefile")
    return ["make", "-f", f"{flow_home}/Makefile", f"FLOW_HOME={flow_home}", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}"]


def flow_variables(work, names):
    """Values of the flow's own variables, so that folders and libraries are taken from the flow itself."""
    done = subprocess.run(make_command(work) + ["-s"] + [f"print-{name}" for name in names],
                          cwd=work, env=environment(), capture_output=True, text=True)
    values = dict(re.findall(r"^(\w+): (.*)$", done.stdout, re.M))
    missing = [name for name in names if not values.get(name, "").strip()]
    if done.returncode or missing:
        raise FlowError(f"the flow did not give {missing or names}: {done.stderr.strip()[-300:]}")
    return {name: values[name].strip() for name in names}


def run_flow(work, report_log):
    log = work / "flow.log"
    with open(log, "w") as output:
        done = subprocess.run(make_command(work) + [str(report_log)], cwd=work, env=environment(),
                              stdout=output, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"the flow stopped with exit code {done.returncode}; see {log}")


def run_sta(work, corner, liberty, results):
    log = work / f"sta_{corner}.log"
    variables = {"CORNER_LIBERTY": liberty, "CORNER_SDC": str(SDC),
                 "ROUTED_ODB": str(results / "6_final.odb"), "ROUTED_SPEF": str(results / "6_final.spef")}
    with open(log, "w") as output:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA_SCRIPT)],
                              cwd=work, env=environment() | variables, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"STA at the {corner} corner stopped with exit code {done.returncode}; see {log}")


def main():
    start = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR", "build/flow")).resolve() / "orfs"
    try:
        # Start from an empty folder so that make never reuses an earlier run's results.
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        variables = flow_variables(work, ["LOG_DIR", "REPORTS_DIR", "RESULTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
        folders = {name: Path(variables[name]) for name in ("LOG_DIR", "REPORTS_DIR", "RESULTS_DIR")}
        libraries = {corner: variables[f"{corner.upper()}_LIB_FILES"] for corner in CORNERS}
        for corner, liberty in libraries.items():
            if len(liberty.split()) != 1:
                raise FlowError(f"the {corner} corner has {len(liberty.split())} Liberty files; STA reads exactly one")

        run_flow(work, folders["LOG_DIR"] / "6_report.log")
        for corner in CORNERS:
            run_sta(work, corner, libraries[corner], folders["RESULTS_DIR"])
        rows = read_figures(folders, libraries, work)
    except (FlowError, OSError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1

    for name, value in rows:
        print(f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic_flow: {time.monotonic() - start:.0f} s wall, {used.ru_utime + used.ru_stime:.0f} s CPU",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
