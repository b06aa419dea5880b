import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_logic  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "rh_cal.sv"
FAULT = ROOT / "tests" / "faults" / "trimmed_kept.patch"


def log(name, failed=()):
    lines = [f"case {name} vdd 3.30"] + [f"FAIL {check} (1 times): planted" for check in failed]
    return "\n".join(lines + [f"CASE {name} END failures={len(failed)}"]) + "\n"


def run_with_logs(tmp_path, monkeypatch, logs, names):
    """The runner on canned logs, keyed by the bench's +case= name."""
    monkeypatch.setattr(run_logic, "compile_bench", lambda sources, program, log: None)

    def simulate(program, folder, plusargs):
        test = plusargs[0].split("=", 1)[1]
        return logs.get(test, log(test))

    monkeypatch.setattr(run_logic, "simulate", simulate)
    arguments = ["--out", str(tmp_path), "--no-reset"]
    for name in names:
        arguments += ["--case", name]
    return run_logic.main(arguments)


def counts(printed):
    values = {}
    for line in printed.splitlines():
        for name in ("failures", "mode_failures"):
            if line.startswith(f"{name} = "):
                values[name] = int(line.split("=")[1])
    return values


def test_mode_cases_are_listed_once_and_flagged():
    cases = run_logic.all_cases()
    modes = [case.name for case in cases if case.mode]
    fast = [f"{name}_fast_wake" for name in run_logic.FAST_WAKE_CASES]
    assert sorted(modes) == sorted(list(run_logic.MODE_CASES) + fast)
    assert len(set(modes)) == len(modes)
    assert all(case.test == case.name for case in cases if case.mode and case.name not in fast)
    assert all(case.overrides == {"t_wake": run_logic.FAST_WAKE} for case in cases if case.name in fast)
    assert not any(case.mode for case in cases if case.name.startswith(("nominal_", "offset_")))


def test_mode_failures_count_only_the_mode_cases(tmp_path, capsys, monkeypatch):
    logs = {"pd_ok_stuck": log("pd_ok_stuck", ["wake_code", "held_error"]),
            "rst_mid_trim": log("rst_mid_trim", ["restart"])}
    status = run_with_logs(tmp_path, monkeypatch, logs, ["pd_run", "pd_ok_stuck", "rst_mid_trim"])
    assert status == 0
    assert counts(capsys.readouterr().out) == {"failures": 2, "mode_failures": 1}


def test_modes_runs_the_mode_cases_alone(tmp_path, capsys, monkeypatch):
    logs = {"pd_close": log("pd_close", ["full_trim"]), "rst_mid_trim": log("rst_mid_trim", ["restart"])}
    ran = []
    monkeypatch.setattr(run_logic, "compile_bench", lambda sources, program, log: None)

    def simulate(program, folder, plusargs):
        test = plusargs[0].split("=", 1)[1]
        ran.append(test)
        return logs.get(test, log(test))

    monkeypatch.setattr(run_logic, "simulate", simulate)
    assert run_logic.main(["--out", str(tmp_path), "--modes"]) == 0
    printed = capsys.readouterr().out
    assert sorted(set(ran)) == sorted(run_logic.MODE_CASES)
    assert counts(printed) == {"mode_failures": 1}
    assert "reset_unknowns" not in printed


def test_no_modes_leaves_the_mode_cases_out(tmp_path, capsys, monkeypatch):
    ran = []
    monkeypatch.setattr(run_logic, "compile_bench", lambda sources, program, log: None)

    def simulate(program, folder, plusargs):
        test = plusargs[0].split("=", 1)[1]
        ran.append(test)
        return log(test, ["restart"] if test == "rst_mid_trim" else ())

    monkeypatch.setattr(run_logic, "simulate", simulate)
    assert run_logic.main(["--out", str(tmp_path), "--no-modes", "--no-reset"]) == 0
    printed = capsys.readouterr().out
    assert not set(ran) & set(run_logic.MODE_CASES)
    assert "rst_mid_trim" in ran
    assert counts(printed) == {"failures": 1}


def test_overrides_replace_the_named_lines(tmp_path):
    source = tmp_path / "in.txt"
    source.write_text("vos 1e-3  # V\nt_wake 1e-6\nlsb 6e-4\n")
    run_logic.write_params(source, tmp_path / "out.txt", 2e-3, {"t_wake": 5e-8})
    assert (tmp_path / "out.txt").read_text().split() == ["vos", "2.000000e-03", "t_wake", "5.000000e-08",
                                                          "lsb", "6e-4"]
    with pytest.raises(ValueError):
        run_logic.write_params(source, tmp_path / "bad.txt", None, {"chold": 1e-12})


def test_modes_and_no_modes_exclude_each_other(capsys):
    with pytest.raises(SystemExit):
        run_logic.main(["--modes", "--no-modes"])


def test_silent_mode_case_is_an_error_and_a_mode_failure(tmp_path, capsys, monkeypatch):
    status = run_with_logs(tmp_path, monkeypatch, {"cal_req_pd": ""}, ["cal_req_pd", "nominal_27c"])
    printed = capsys.readouterr().out
    assert status != 0
    assert "case cal_req_pd error" in printed
    assert counts(printed) == {"failures": 1, "mode_failures": 1}


# The planted fault on a copy of rh_cal: a restart after a bias_ok loss keeps `trimmed`, so the part
# wakes from pd on mid-code. Runs the model.
def test_trimmed_kept_fault_fails_a_mode_case(tmp_path, capsys):
    assert shutil.which("patch")
    copy = tmp_path / "rtl" / "rh_cal.sv"
    copy.parent.mkdir()
    copy.write_text(RTL.read_text())
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True,
                             text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert copy.read_text() != RTL.read_text()
    status = run_logic.main(["--rtl", str(copy), "--out", str(tmp_path / "run"), "--case",
                             "pd_wait_ok_lost", "--no-reset"])
    printed = capsys.readouterr().out
    assert status == 0, printed
    assert "FAIL full_trim " in printed
    assert counts(printed) == {"failures": 1, "mode_failures": 1}
