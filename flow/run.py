import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "rh_cal" / "base"
CORNERS = ("slow", "fast")
CLOCK_OUTPUTS = ("trk", "trk_r")
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")
TIMEOUT_S = 1800  # the flow takes about a minute here


class ReportError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ReportError(f"{what}: '{text}' is not a number")
    return value


# FLOW
def run_flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    target = work / "logs" / STAGE / "6_report.log"
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", str(target)]
    environment = dict(os.environ, TMPDIR="/tmp")

    # make gets a session of its own, so that a time-out ends openroad and yosys too.
    with open(work / "flow.log", "w") as log:
        process = subprocess.Popen(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                   env=environment, start_new_session=True)
        try:
            status = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise ReportError(f"the flow did not finish in {TIMEOUT_S} s (see {work}/flow.log)")
    if status != 0:
        raise ReportError(f"the flow stopped with exit status {status} (see {work}/flow.log)")


# REPORTS
def corner_slacks(text):
    """Worst setup and hold slack over the corners of 6_corners.rpt, each of which must be there."""
    slacks = {}
    corner = None
    for line in text.splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"Corner: (\S+)", line.strip())
        if found:
            corner = found.group(1)
            slacks[corner] = {}
            continue
        found = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not found or corner is None:
            raise ReportError(f"corner report: unexpected line '{line.strip()}'")
        slacks[corner][found.group(1)] = number(found.group(2), f"{corner} {found.group(1)} slack")
    for corner in CORNERS:
        if set(slacks.get(corner, {})) != {"max", "min"}:
            raise ReportError(f"corner report: no setup and hold slack for the {corner} corner")
    setup = min(slacks[corner]["max"] for corner in CORNERS)
    hold = min(slacks[corner]["min"] for corner in CORNERS)
    return setup, hold


def route_violations(log):
    """The count of detailed routing's last iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.", log)
    if not counts:
        raise ReportError("detailed routing log: no count of violations")
    count = number(counts[-1], "route violations")
    if count != int(count) or count < 0:
        raise ReportError(f"detailed routing log: {counts[-1]} is not a count")
    return int(count)


def clock_output_delays(text):
    """clk (in) to each gated clock port, on clk's fall at the slow corner, in ns."""
    delays = {}
    for path in re.split(r"(?=^Startpoint:)", text, flags=re.M):
        if not path.strip():
            continue
        endpoint = re.search(r"^Endpoint: (\S+) \(output port\)", path, re.M)
        corner = re.search(r"^Corner: (\S+)", path, re.M)
        start = re.search(r"^\s*(\S+)\s+(\S+) v clk \(in\)$", path, re.M)
        end = endpoint and re.search(rf"^\s*(\S+)\s+(\S+) v {re.escape(endpoint.group(1))} \(out\)$",
                                     path, re.M)
        if not (endpoint and corner and start and end):
            raise ReportError("clock output report: a path without clk's fall, its port or its corner")
        if corner.group(1) != "slow":
            raise ReportError(f"clock output report: a path at the {corner.group(1)} corner")
        port = endpoint.group(1)
        delays[port] = (number(end.group(2), f"{port} arrival")
                        - number(start.group(2), "clk arrival"))
    for port in CLOCK_OUTPUTS:
        if port not in delays:
            raise ReportError(f"clock output report: no path from clk to {port}")
    return delays


def check_derates(sdc):
    for derate in DERATES:
        if derate not in sdc:
            raise ReportError(f"routed SDC: no '{derate}'")


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def figures(work):
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    check_derates(read(work / "results" / STAGE / "6_1_fill.sdc"))
    setup, hold = corner_slacks(read(reports / "6_corners.rpt"))
    violations = route_violations(read(logs / "5_2_route.log"))
    delays = clock_output_delays(read(reports / "6_clock_outputs.rpt"))
    return [
        ("setup_slack_ns", f"{setup:.3f}"),
        ("hold_slack_ns", f"{hold:.3f}"),
        ("route_violations", f"{violations}"),
        ("clk_trk_ns", f"{max(delays.values()):.3f}"),
    ]


def main(arguments):
    work = Path(arguments[0]).resolve() if arguments else WORK
    cores = os.environ.get("NUM_CORES", "2")
    start = time.monotonic()
    try:
        run_flow(work, cores)
        lines = figures(work)
    except (ReportError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow took {time.monotonic() - start:.0f} s of wall time and "
          f"{usage.ru_utime + usage.ru_stime:.0f} s of CPU time in {work}")
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
