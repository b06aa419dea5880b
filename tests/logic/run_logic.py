#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "tests" / "logic"
CASES = ROOT / "tests" / "cases"

# Parameter files of the model at three temperatures, typed in from the trim and cmp benches.
TEMPERATURES = {
    "27c": CASES / "rh_tah_tt_27c.txt",
    "m40c": CASES / "rh_tah_ss_m40c.txt",
    "85c": CASES / "rh_tah_ss_85c.txt",
}

# Offsets as fractions of the span from mid-code to an end (32 steps), across and beyond it.
OFFSET_FRACTIONS = (-1.5, -1.04, -0.97, -0.62, -0.04, 0.38, 0.96, 1.03, 1.5)

RESET_PHASES = (
    "stopped_from_power_up",
    "running_from_power_up",
    "running_mid_trim",
    "stopped_low_mid_trim",
    "stopped_high_mid_trim",
    "stopped_in_pd",
    "running_pd_mid_trim",
)
# The same tests with bias_ok back within a clk period of pd's fall (s), before rh_cal has left pd.
FAST_WAKE = 50e-9
FAST_WAKE_CASES = ("pd_run", "pd_ok_pulse", "cal_req_pd")
MODE_CASES = (
    "pd_run",
    "pd_wait_ok_lost",
    "pd_wait_cal_req",
    "pd_close",
    "pd_mid_trim",
    "pd_close_retrim",
    "pd_mid_retrim",
    "pd_rst",
    "pd_ok_stuck",
    "pd_ok_pulse",
    "pd_clk_stopped",
    "dvdd_absent",
    "cal_req_run",
    "cal_req_pd",
    "cal_req_mid_trim",
)

RESET_PORTS = {"trk": 1, "trk_r": 1, "cal": 1, "trim": 6, "ready": 1}

# Hung simulations only: every case stops itself well before this in simulated time.
WALL_LIMIT_S = 900


class LogError(Exception):
    """A simulation log that is missing, cut short or does not read."""


@dataclass
class Case:
    name: str
    params: Path
    test: str
    vos: float | None = None
    plusargs: list[str] = field(default_factory=list)
    mode: bool = False  # a power-down or re-trim case, also counted in mode_failures
    overrides: dict = field(default_factory=dict)  # parameter file values, SI units


# PARAMETER FILES
def read_params(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != 2:
            raise ValueError(f"{path}:{number}: expected 'name value', read {line!r}")
        try:
            values[text[0]] = float(text[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: {text[1]!r} is not a number") from None
    return values


def write_params(source, target, vos=None, overrides=None):
    lines = Path(source).read_text().splitlines()
    values = dict(overrides or {})
    if vos is not None:
        values["vos"] = vos
    for name, value in values.items():
        found = False
        for i, line in enumerate(lines):
            if line.split("#", 1)[0].split()[:1] == [name]:
                lines[i] = f"{name} {value:.6e}"
                found = True
        if not found:
            raise ValueError(f"{source} has no {name} line")
    Path(target).write_text("\n".join(lines) + "\n")


# CASES
def all_cases():
    cases = []
    for temperature, params in TEMPERATURES.items():
        lsb = abs(read_params(params)["lsb"])
        cases.append(Case(f"nominal_{temperature}", params, "trim"))
        for fraction in OFFSET_FRACTIONS:
            vos = fraction * 32 * lsb
            cases.append(Case(f"offset_{temperature}_{fraction:+.2f}span", params, "trim", vos))
    typical = TEMPERATURES["27c"]
    cases += [
        Case("cmp_unknown", typical, "cmp_unknown"),
        Case("ok_unknown", typical, "ok_unknown"),
        Case("rst_mid_trim", typical, "rst_mid_trim"),
        Case("ok_lost_trim", typical, "ok_lost_trim"),
        Case("ok_lost_conversion", typical, "ok_lost_conversion"),
        Case("trk_until_ok", typical, "trim", plusargs=["+tstart_ns=5000"]),
        Case("ready_3v0", typical, "trim", plusargs=["+vdd=3.0"]),
        Case("ramp_100us_3v0", typical, "trim", plusargs=["+vdd=3.0", "+tramp_ns=100000"]),
        Case("ramp_100us_3v6", typical, "trim", plusargs=["+vdd=3.6", "+tramp_ns=100000"]),
    ]
    cases += [Case(name, typical, name, mode=True) for name in MODE_CASES]
    cases += [Case(f"{name}_fast_wake", typical, name, mode=True, overrides={"t_wake": FAST_WAKE})
              for name in FAST_WAKE_CASES]
    return cases


# LOGS
CASE_END = re.compile(r"^CASE (\S+) END failures=(\d+)\s*$", re.M)
CASE_FAIL = re.compile(r"^FAIL (\S+) .*$", re.M)
RESET_LINE = re.compile(r"^RESET (\S+) (\S+) (\S+) unknown=(\d+)\s*$", re.M)
RESET_END = re.compile(r"^RESET END unknowns=(\d+)\s*$", re.M)
SIM_ERROR = re.compile(r"^(VVP ERROR|FATAL|ERROR)\b.*$|^.*\$fatal.*$", re.M)


def parse_case_log(text, name):
    """Failed checks of one case as a list of FAIL lines; LogError when the log does not read."""
    if not text or not text.strip():
        raise LogError("empty log")
    error = SIM_ERROR.search(text)
    if error:
        raise LogError(f"simulator error: {error.group(0).strip()}")
    ends = CASE_END.findall(text)
    if not ends:
        raise LogError("no END line: the simulation did not finish")
    if len(ends) > 1:
        raise LogError(f"{len(ends)} END lines")
    if ends[0][0] != name:
        raise LogError(f"END line of case {ends[0][0]}, not {name}")
    failed = [line.group(0) for line in CASE_FAIL.finditer(text)]
    if len(failed) != int(ends[0][1]):
        raise LogError(f"{len(failed)} FAIL lines against failures={ends[0][1]} on the END line")
    return failed


def parse_reset_log(text, phases=RESET_PHASES):
    """Unknown output bits of the phases' runs; LogError when the log does not read."""
    if not text or not text.strip():
        raise LogError("empty log")
    error = SIM_ERROR.search(text)
    if error:
        raise LogError(f"simulator error: {error.group(0).strip()}")
    ends = RESET_END.findall(text)
    if len(ends) != len(phases):
        raise LogError(f"{len(ends)} RESET END lines for {len(phases)} phases")
    seen = {}
    total = 0
    for phase, port, bits, unknown in RESET_LINE.findall(text):
        if phase == "END":
            continue
        if (phase, port) in seen:
            raise LogError(f"{phase} {port} reported twice")
        if port not in RESET_PORTS or phase not in phases:
            raise LogError(f"unexpected line for {phase} {port}")
        if len(bits) != RESET_PORTS[port] or set(bits) - set("01xzXZ"):
            raise LogError(f"{phase} {port}: {bits!r} is not a {RESET_PORTS[port]}-bit value")
        count = sum(bit not in "01" for bit in bits)
        if count != int(unknown):
            raise LogError(f"{phase} {port}: {bits} has {count} unknown bits, the log says {unknown}")
        seen[(phase, port)] = bits
        total += count
    missing = [f"{phase} {port}" for phase in phases for port in RESET_PORTS
               if (phase, port) not in seen]
    if missing:
        raise LogError(f"no line for {', '.join(missing)}")
    if total != sum(int(end) for end in ends):
        raise LogError(f"{total} unknown bits in the lines against unknowns={'+'.join(ends)}")
    return total


# SIMULATION
def compile_bench(sources, program, log):
    command = ["iverilog", "-g2012", "-Wall", "-o", str(program)] + [str(s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogError(f"iverilog failed ({log}):\n{result.stdout}{result.stderr}")


def simulate(program, folder, plusargs):
    command = ["vvp", "-n", str(program)] + plusargs
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=WALL_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise LogError(f"vvp still running after {WALL_LIMIT_S} s") from None
    text = result.stdout + result.stderr
    (Path(folder) / "sim.log").write_text(text)
    if result.returncode != 0:
        raise LogError(f"vvp exited with {result.returncode}")
    return text


def run_case(case, program, work):
    folder = work / "cases" / case.name
    folder.mkdir(parents=True, exist_ok=True)
    write_params(case.params, folder / "params.txt", case.vos, case.overrides)
    text = simulate(program, folder, [f"+case={case.test}"] + case.plusargs)
    return parse_case_log(text, case.test), text


def summary(text):
    found = re.search(r"^code (\d+)(?: offset_at_code_mv \S+ residual_mv (\S+))?", text, re.M)
    ready = re.findall(r"^t_ready_us (\S+)", text, re.M)
    after = re.findall(r"^t_after_us (.+) (\S+)$", text, re.M)
    held = re.findall(r"^held_error_mv (\S+)", text, re.M)
    words = []
    if after:
        words.append(f"ready {after[-1][1]} us after {after[-1][0]}")
    elif ready:
        words.append(f"ready {ready[-1]} us after the ramp's end")
    if found:
        words.append(f"code {found.group(1)}")
        if found.group(2):
            words.append(f"held error {found.group(2)} mV")
    if held:
        words.append(f"conversions {held[-1]} mV")
    return "; ".join(words)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "rh_cal.sv"))
    parser.add_argument("--model", default=str(ROOT / "model" / "rh_tah.sv"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--case", action="append", help="run only these cases (repeatable)")
    parser.add_argument("--no-reset", action="store_true", help="leave out the reset test")
    parser.add_argument("--no-cases", action="store_true", help="run the reset test alone")
    group = parser.add_mutually_exclusive_group()
    group.add_argument("--modes", action="store_true",
                       help="the power-down and re-trim cases alone, no reset test (mode_failures)")
    group.add_argument("--no-modes", action="store_true",
                       help="leave out the power-down and re-trim cases (failures, reset_unknowns)")
    args = parser.parse_args(argv)
    if args.modes:
        args.no_reset = True

    work = Path(args.out).resolve()
    work.mkdir(parents=True, exist_ok=True)
    errors = 0

    # Cases around the model
    if not args.no_cases:
        cases = all_cases()
        if args.case:
            unknown = set(args.case) - {c.name for c in cases}
            if unknown:
                print(f"no such case: {', '.join(sorted(unknown))}")
                return 2
            cases = [c for c in cases if c.name in args.case]
        if args.modes:
            cases = [c for c in cases if c.mode]
        elif args.no_modes:
            cases = [c for c in cases if not c.mode]
        failures = 0
        mode_failures = 0
        try:
            for source in (args.rtl, args.model):
                if not Path(source).is_file():
                    raise LogError(f"{source} is missing")
            compile_bench([args.rtl, args.model, BENCH / "tb_rh_cal.sv"], work / "logic.vvp",
                          work / "logic_compile.log")
        except LogError as error:
            print(f"logic bench cannot run: {error}")
            return 1
        for case in cases:
            try:
                failed, text = run_case(case, work / "logic.vvp", work)
            except (LogError, OSError, ValueError) as error:
                print(f"case {case.name} error: {error}")
                failures += 1
                mode_failures += case.mode
                errors += 1
                continue
            if failed:
                failures += 1
                mode_failures += case.mode
                print(f"case {case.name} fail ({summary(text)})")
                for line in failed:
                    print(f"    {line}")
            else:
                print(f"case {case.name} pass ({summary(text)})")
        if not args.modes:
            print(f"failures = {failures}")
        if not args.no_modes:
            print(f"mode_failures = {mode_failures}")

    # Reset test
    if not args.no_reset:
        try:
            compile_bench([args.rtl, BENCH / "tb_reset.sv"], work / "reset.vvp",
                          work / "reset_compile.log")
            logs = []
            for phase in RESET_PHASES:
                folder = work / "reset" / phase
                folder.mkdir(parents=True, exist_ok=True)
                logs.append(simulate(work / "reset.vvp", folder, [f"+phase={phase}"]))
            unknowns = parse_reset_log("".join(logs))
        except (LogError, OSError) as error:
            print(f"reset test error: {error}")
            return 1
        print(f"reset_unknowns = {unknowns}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic bench CPU {cpu.ru_utime + cpu.ru_stime:.1f} s in Icarus")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
