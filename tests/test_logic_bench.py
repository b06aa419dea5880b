import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
import run_logic  # noqa: E402
from run_logic import LogError, parse_case_log, parse_reset_log  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "rh_cal.sv"


# ---- Case logs
GOOD = """case trim vdd 3.30 tramp_ns 1000.0 vos_mv 0.5216 lsb_mv 0.6456 vth_cmp_mv 0.2920
t_ready_us 4.0625
code 31 offset_at_code_mv 0.1544 residual_mv -0.0356 bound_mv 0.6148 loop_error_mv 0.1900
CASE trim END failures=0
tests/logic/tb_rh_cal.sv:118: $finish called at 6501000 (1ps)
"""

ONE_FAIL = GOOD.replace(
    "CASE trim END failures=0",
    "FAIL residual (1 times): held output 2.1 mV from vin at 5309.5 ns\nCASE trim END failures=1")


def test_case_log_pass_and_fail():
    assert parse_case_log(GOOD, "trim") == []
    failed = parse_case_log(ONE_FAIL, "trim")
    assert len(failed) == 1 and failed[0].startswith("FAIL residual")


@pytest.mark.parametrize("text", [
    "",
    "   \n",
    GOOD.split("CASE trim END")[0],                                     # cut short
    GOOD.replace("failures=0", "failures=none"),                        # garbled count
    GOOD + "CASE trim END failures=0\n",                                # two END lines
    ONE_FAIL.replace("failures=1", "failures=0"),                       # FAIL line, count 0
    GOOD.replace("failures=0", "failures=2"),                           # count, no FAIL line
    GOOD.replace("code 31", "VVP ERROR: %cmp/u operand width mismatch\ncode 31"),
    "FATAL: tb_rh_cal.sv:60: tb_rh_cal: params.txt missing\n" + GOOD,
])
def test_case_log_missing_or_garbled_fails(text):
    with pytest.raises(LogError):
        parse_case_log(text, "trim")


def test_case_log_of_another_case_fails():
    with pytest.raises(LogError):
        parse_case_log(GOOD, "rst_mid_trim")


# ---- Reset logs
def reset_log(bits=None, count=None, drop=None):
    """One run's lines for each phase, as the reset test prints them."""
    bits = bits or {}
    lines = []
    for phase in run_logic.RESET_PHASES:
        total = 0
        for port, width in run_logic.RESET_PORTS.items():
            if (phase, port) == drop:
                continue
            value = bits.get((phase, port), "0" * width)
            unknown = sum(b not in "01" for b in value)
            total += unknown
            lines.append(f"RESET {phase} {port} {value} unknown={unknown}")
        if count is not None and phase == run_logic.RESET_PHASES[0]:
            total = count
        lines.append(f"RESET END unknowns={total}")
    return "\n".join(lines) + "\n"


def test_reset_log_counts_unknown_bits():
    assert parse_reset_log(reset_log()) == 0
    log = reset_log({("stopped_high_mid_trim", "trk"): "x",
                     ("stopped_from_power_up", "trim"): "1x0z00"})
    assert parse_reset_log(log) == 3


@pytest.mark.parametrize("text", [
    "",
    reset_log().rsplit("RESET END", 1)[0],                                # last run cut short
    reset_log(drop=("running_mid_trim", "ready")),                        # a port missing
    reset_log(count=1),                                                   # total disagrees
    reset_log().replace("trim 000000 unknown=0", "trim 0000 unknown=0", 1),   # wrong width
    reset_log().replace("cal 0 unknown=0", "cal x unknown=0", 1),         # count disagrees
    reset_log().replace("trk 0 unknown=0", "trk 2 unknown=0", 1),         # not a logic value
    reset_log() + reset_log(),                                            # everything twice
])
def test_reset_log_missing_or_garbled_fails(text):
    with pytest.raises(LogError):
        parse_reset_log(text)


# ---- Parameter files
def test_params_read_and_vos_replaced(tmp_path):
    source = tmp_path / "p.txt"
    source.write_text("# comment\nvos 0.5e-3   # trim bench\nlsb 0.65e-3\n")
    target = tmp_path / "q.txt"
    run_logic.write_params(source, target, vos=-2.5e-3)
    values = run_logic.read_params(target)
    assert values["vos"] == pytest.approx(-2.5e-3)
    assert values["lsb"] == pytest.approx(0.65e-3)


@pytest.mark.parametrize("text", ["vos\n", "vos 1e-3 2e-3\n", "vos one\n"])
def test_params_garbled_fails(tmp_path, text):
    path = tmp_path / "p.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        run_logic.read_params(path)


def test_params_without_vos_fails(tmp_path):
    source = tmp_path / "p.txt"
    source.write_text("lsb 0.65e-3\n")
    with pytest.raises(ValueError):
        run_logic.write_params(source, tmp_path / "q.txt", vos=1e-3)


def test_case_params_files_read():
    for path in run_logic.TEMPERATURES.values():
        values = run_logic.read_params(path)
        assert 0.3e-3 < abs(values["lsb"]) < 1.0e-3
        assert abs(values["vth_cmp"]) < 0.5e-3


# ---- The runner end to end
def test_missing_model_is_not_zero_failures(tmp_path, capsys):
    status = run_logic.main(["--model", str(tmp_path / "none.sv"), "--out", str(tmp_path),
                             "--no-reset"])
    printed = capsys.readouterr().out
    assert status != 0
    assert "failures =" not in printed


def test_silent_simulation_is_an_error(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(run_logic, "compile_bench", lambda sources, program, log: None)
    monkeypatch.setattr(run_logic, "simulate", lambda program, folder, plusargs: "")
    status = run_logic.main(["--model", str(RTL), "--out", str(tmp_path), "--case", "nominal_27c",
                             "--no-reset"])
    printed = capsys.readouterr().out
    assert status != 0
    assert "case nominal_27c error" in printed
    assert "failures = 1" in printed


def test_silent_reset_run_is_an_error(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(run_logic, "simulate", lambda program, folder, plusargs: "")
    assert run_logic.main(["--out", str(tmp_path), "--no-cases"]) != 0
    assert "reset_unknowns =" not in capsys.readouterr().out


def test_reset_of_rh_cal(tmp_path, capsys):
    assert run_logic.main(["--out", str(tmp_path), "--no-cases"]) == 0
    assert "reset_unknowns = 0" in capsys.readouterr().out


# A patched copy of rh_cal whose restart leaves the code and the main gate's flop unset.
PLANTED = [
    ("    code    <= MID;\n    cal_p   <= 1'b0;", "    cal_p   <= 1'b0;"),
    ("{cal, samp, track} <= 3'b000;", "{cal, samp} <= 2'b00;"),
]


@pytest.mark.parametrize("old, new", PLANTED)
def test_reset_planted_unknown_is_caught(tmp_path, capsys, old, new):
    text = RTL.read_text()
    assert old in text
    copy = tmp_path / "rh_cal.sv"
    copy.write_text("// Deliberate test bug: an output flop of rh_cal is left out of the reset.\n"
                    + text.replace(old, new))
    assert run_logic.main(["--rtl", str(copy), "--out", str(tmp_path), "--no-cases"]) == 0
    printed = capsys.readouterr().out
    unknowns = int(printed.split("reset_unknowns = ")[1].split()[0])
    assert unknowns > 0


# An offset half a span beyond either end must leave the code at that end: +1.5 span at code 0,
# -1.5 span at code 63 (a higher code moves out up). Runs the model.
@pytest.mark.parametrize("name, code", [("offset_27c_+1.50span", 0), ("offset_27c_-1.50span", 63)])
def test_offset_beyond_the_span_on_the_model(tmp_path, capsys, name, code):
    status = run_logic.main(["--out", str(tmp_path), "--case", name, "--no-reset"])
    printed = capsys.readouterr().out
    assert status == 0, printed
    assert f"case {name} pass" in printed, printed
    assert f"; code {code};" in printed
    assert "failures = 0" in printed


# Patched copies of rh_cal, each a deliberate test bug that one of the bench's checks must catch on
# the nominal case: the main gate ungated by bias_ok, the gate flops on the rising edge, the replica
# gate open while the main gate tracks.
MUTANTS = [
    ("    end else {cal, samp, track} <= 3'b000;", "    end else {cal, samp, track} <= 3'b001;",
     "trk_until_ok"),
    ("  always_ff @(negedge clk or negedge rst_sync_n)", "  always_ff @(posedge clk or negedge rst_sync_n)",
     "cal_clk_low"),
    ("  assign trk_r = clk & samp;", "  assign trk_r = clk & (samp | track);", "trk_trk_r"),
]


@pytest.mark.parametrize("old, new, check", MUTANTS)
def test_checks_catch_planted_sequencing_bugs(tmp_path, capsys, old, new, check):
    text = RTL.read_text()
    assert text.count(old) == 1
    copy = tmp_path / "rh_cal.sv"
    copy.write_text(f"// Deliberate test bug for the logic bench's {check} check.\n"
                    + text.replace(old, new))
    status = run_logic.main(["--rtl", str(copy), "--out", str(tmp_path), "--case", "nominal_27c",
                             "--no-reset"])
    printed = capsys.readouterr().out
    assert status == 0, printed
    assert f"FAIL {check} " in printed
    assert "failures = 1" in printed


def test_tools_present():
    assert shutil.which("iverilog") and shutil.which("vvp")
