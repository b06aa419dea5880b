"""Known-answer tests of the real-number model (model/rh_tah.sv in Icarus) and its parameter file."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import fit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def simulate(tmp_path, params, vin0, vin1, code=32, stop=400.0, trim_mode=0):
    """Run the case bench; returns (time ns, out, cmp, bias_ok) or raises RuntimeError with the log."""
    program = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), f'-DPARAM_FILE="{params}"',
                    str(ROOT / "model" / "rh_tah.sv"), str(CASES / "tb_model_cases.sv")], check=True)
    waveform = tmp_path / "out.txt"
    run = subprocess.run(["vvp", "-n", str(program), f"+vin0={vin0}", f"+vin1={vin1}", f"+code={code}",
                          f"+stop={stop}", f"+out={waveform}", f"+trim_mode={trim_mode}"],
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    if run.returncode != 0 or "FATAL" in log:
        raise RuntimeError(log)
    data = np.loadtxt(waveform)
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


# TWO-POLE STEP
def test_step_follows_the_closed_form_two_pole_response(tmp_path):
    # T = wgb / s / (1 + s/wp2), p2 = 2 GB: wn^2 = wgb wp2, zeta = sqrt(wp2 / wgb) / 2 = 0.707
    time, out, _, _ = simulate(tmp_path, CASES / "model_linear.txt", 1.4, 2.4)
    w_gb, w_p2 = 2 * math.pi * 50e6, 2 * math.pi * 100e6
    wn = math.sqrt(w_gb * w_p2)
    zeta = 0.5 * math.sqrt(w_p2 / w_gb)
    wd = wn * math.sqrt(1 - zeta**2)
    t = (time - 100.0) * 1e-9
    after = t > 0
    expected = 1.4 + 1.0 * (1 - np.exp(-zeta * wn * t[after]) * (np.cos(wd * t[after]) + zeta / math.sqrt(1 - zeta**2) * np.sin(wd * t[after])))
    assert np.max(np.abs(out[after] - expected)) < 5e-3
    assert np.max(out) == pytest.approx(1.4 + 1.0 + math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2)), abs=2e-3)
    assert out[-1] == pytest.approx(2.4, abs=1e-6)


def test_step_with_half_the_gb_is_told_apart(tmp_path):
    time, out, _, _ = simulate(tmp_path, CASES / "model_linear.txt", 1.4, 2.4)
    t = (time - 100.0) * 1e-9
    # at 5 ns: 1 - exp(-pi/2) = 0.792 of the step; at 25 MHz (zeta 1) 1 - exp(-pi/2)(1 + pi/2) = 0.465
    assert np.interp(5e-9, t, out) - 1.4 == pytest.approx(0.792, abs=0.01)


# TRIM CODE TO OFFSET
def test_code_sweep_gives_the_offset_and_the_step(tmp_path):
    a0 = 1e4
    for code in (0, 32, 63):
        _, out, _, _ = simulate(tmp_path, CASES / "model_trim.txt", 1.9, 1.9, code=code, stop=200.0)
        offset = 1.5e-3 - 0.7e-3 * (code - 32)
        assert out[-1] == pytest.approx((1.9 + offset) * a0 / (1 + a0), abs=1e-6)


# SLEW
def test_slew_limited_ramp_both_ways(tmp_path):
    time, out, _, _ = simulate(tmp_path, CASES / "model_slew.txt", 1.4, 2.4, stop=400.0)
    rising = (out > 1.6) & (out < 2.2) & (time > 100)
    slope = np.polyfit(time[rising] * 1e-9, out[rising], 1)[0]
    assert slope == pytest.approx(10e6, rel=0.02)
    time, out, _, _ = simulate(tmp_path, CASES / "model_slew.txt", 2.4, 1.4, stop=400.0)
    falling = (out > 1.6) & (out < 2.2) & (time > 100)
    slope = np.polyfit(time[falling] * 1e-9, out[falling], 1)[0]
    assert slope == pytest.approx(-5e6, rel=0.02)


# TRIM COMPARATOR
def test_comparator_decides_on_offset_half_lsb_and_threshold_and_reads_t_bit_later(tmp_path):
    # code 33: +1 mV - 0.5 mV (the half-LSB unit) + vth_cmp 0.2 mV > 0, so cmp = 1, 20 ns after trk_r
    # falls (130 ns)
    time, _, cmp, bias_ok = simulate(tmp_path, CASES / "model_linear.txt", 1.9, 1.9, code=33, stop=200.0, trim_mode=1)
    assert np.all(cmp[time < 149.5] == 0)
    assert np.all(cmp[time > 150.5] == 1)
    assert np.all(bias_ok[time > 1] == 1)
    # code 32: 0 - 0.5 mV + 0.2 mV < 0, so cmp stays 0 (it would be 1 without the half-LSB unit)
    _, _, cmp, _ = simulate(tmp_path, CASES / "model_linear.txt", 1.9, 1.9, code=32, stop=200.0, trim_mode=1)
    assert np.all(cmp == 0)


# POWER-DOWN
@pytest.mark.parametrize("mode", [3, 4])
def test_power_down_drops_bias_ok_leaves_out_and_wakes_t_wake_later(tmp_path, mode):
    # pd (3) or dvdd absent (4) from 100 to 300 ns, vin stepping from 1.9 to 2.4 V at 101 ns; t_wake
    # is 1 us, so bias_ok returns at 1300 ns (800 ns at half of it, 2300 ns at twice)
    time, out, _, bias_ok = simulate(tmp_path, CASES / "model_linear.txt", 1.9, 2.4, stop=1600.0,
                                     trim_mode=mode)
    assert np.all(bias_ok[(time > 50) & (time < 99.5)] == 1)
    assert np.all(bias_ok[(time > 100.5) & (time < 1299.5)] == 0)
    assert np.all(bias_ok[time > 1300.5] == 1)
    held = out[(time > 100.5) & (time < 299.5)]
    assert np.ptp(held) < 1e-9
    assert held[0] == pytest.approx(1.9, abs=1e-6)
    assert out[-1] == pytest.approx(2.4, abs=1e-6)


def test_wake_time_given_in_ns_stops_the_model(tmp_path):
    text = re.sub(r"(?m)^t_wake\s+\S+", "t_wake 1000", (CASES / "model_linear.txt").read_text())
    assert "t_wake 1000" in text
    params = tmp_path / "wake_ns.txt"
    params.write_text(text)
    with pytest.raises(RuntimeError, match="out of its range"):
        simulate(tmp_path, params, 1.9, 1.9, stop=10.0)


# PARAMETER FILE
@pytest.mark.parametrize("case, message", [
    ("model_missing.txt", "missing"),
    ("model_garbled.txt", "not 'name value'"),
    ("model_unknown.txt", "unknown parameter"),
    ("no_such_file.txt", "cannot open"),
])
def test_bad_parameter_file_stops_the_model(tmp_path, case, message):
    with pytest.raises(RuntimeError, match=message):
        simulate(tmp_path, CASES / case, 1.9, 1.9, stop=10.0)


@pytest.mark.parametrize("case, message", [
    ("model_missing.txt", "missing sr_dn"),
    ("model_garbled.txt", "not a number"),
    ("model_unknown.txt", "unknown parameter 'rz'"),
    ("no_such_file.txt", "no such parameter file"),
])
def test_bad_parameter_file_fails_to_read(case, message):
    with pytest.raises(ValueError, match=message):
        fit.read_params(CASES / case)


def test_parameter_file_round_trip(tmp_path):
    values = fit.read_params(CASES / "model_linear.txt")
    fit.write_params(tmp_path / "p.txt", values, "round trip")
    assert fit.read_params(tmp_path / "p.txt") == pytest.approx(values, rel=1e-5)
    del values["gb"]
    with pytest.raises(ValueError, match="missing gb"):
        fit.write_params(tmp_path / "q.txt", values)


# TRACK AND HOLD
def test_hold_keeps_the_sample_plus_the_pedestal(tmp_path):
    # held at 1.9 V with a 1 mV pedestal; vin moves to 2.4 V after the hold edge and must not show
    time, out, _, _ = simulate(tmp_path, CASES / "model_ped.txt", 1.9, 2.4, stop=300.0, trim_mode=2)
    assert out[-1] == pytest.approx(1.901, abs=1e-6)
    assert np.interp(99.0, time, out) == pytest.approx(1.9, abs=1e-6)
