"""Known-answer tests of the model's fit (model/fit.py) and its settling measure (model/settle.py)."""

import math

import numpy as np
import pytest

from model import fit, settle

# THE LOOP BENCH'S SWEEP (dec 20, 1 Hz to 2 GHz)
FREQUENCY = np.logspace(0, math.log10(2e9), int(20 * math.log10(2e9)) + 1)


# LOOP FIT
@pytest.mark.parametrize("z1", [-400e6, 600e6, 3e9])
def test_fit_returns_known_poles_and_zero(z1):
    response = fit.loop_model(FREQUENCY, 2e4, 50e6, 110e6, z1)
    result = fit.fit_loop(FREQUENCY, response)
    assert result["a0"] == pytest.approx(2e4, rel=1e-3)
    assert result["gb"] == pytest.approx(50e6, rel=0.01)
    assert result["p2"] == pytest.approx(110e6, rel=0.01)
    assert result["z1"] == pytest.approx(z1, rel=0.05)
    assert math.copysign(1, result["z1"]) == math.copysign(1, z1)


def test_fit_tells_twice_the_gb_and_half_the_p2():
    result = fit.fit_loop(FREQUENCY, fit.loop_model(FREQUENCY, 2e4, 100e6, 55e6, -1e9))
    assert result["gb"] == pytest.approx(100e6, rel=0.01)
    assert result["p2"] == pytest.approx(55e6, rel=0.01)


def test_fit_with_a_third_pole_at_6gb_keeps_the_crossover():
    # the band fit lumps the third pole into p2 and z1; the loop's phase at crossover must hold
    s = 2j * math.pi * FREQUENCY
    response = fit.loop_model(FREQUENCY, 2e4, 50e6, 120e6, 1e12) / (1 + s / (2 * math.pi * 300e6))
    result = fit.fit_loop(FREQUENCY, response)
    model = fit.loop_model(FREQUENCY, result["a0"], result["gb"], result["p2"], result["z1"])
    band = (FREQUENCY > 0.2 * result["ugf"]) & (FREQUENCY < 2 * result["ugf"])
    assert np.max(np.abs(np.angle(model[band] / response[band], deg=True))) < 1.0
    assert result["p2"] < 120e6


def test_fit_rejects_bad_sweeps():
    response = fit.loop_model(FREQUENCY, 2e4, 50e6, 110e6, 1e9)
    broken = response.copy()
    broken[30] = complex(math.nan, 0)
    with pytest.raises(ValueError, match="nan"):
        fit.fit_loop(FREQUENCY, broken)
    with pytest.raises(ValueError, match="never crosses"):
        fit.fit_loop(FREQUENCY, response * 1e3 / np.abs(response))
    with pytest.raises(ValueError, match="at least 20"):
        fit.fit_loop(FREQUENCY[:10], response[:10])


# SETTLING MEASURE
def exponential(direction, tau=5e-9, jump=0.6, edge=100e-9):
    time = np.arange(0, 400e-9, 0.05e-9)
    value = 1.9 + np.where(time > edge + 4e-9, direction * jump * np.exp(-(time - edge - 4e-9) / tau), 0.0)
    return time, value


@pytest.mark.parametrize("direction", [1, -1])
def test_settle_time_of_an_exponential(direction):
    time, value = exponential(direction)
    t_settle, final = settle.settle_time(time, value, 100e-9)
    assert final == pytest.approx(1.9, abs=1e-9)
    assert t_settle == pytest.approx(4e-9 + 5e-9 * math.log(0.6 / 0.5e-3), abs=0.02e-9)


def test_settle_time_catches_twice_the_time_constant():
    time, value = exponential(1, tau=10e-9)
    assert settle.settle_time(time, value, 100e-9)[0] * 1e9 == pytest.approx(4 + 10 * math.log(1200), abs=0.05)


def test_settle_time_fails_outside_the_waveform():
    time, value = exponential(1)
    with pytest.raises(ValueError, match="does not cover"):
        settle.settle_time(time, value, 300e-9)


def test_worst_difference_both_orders():
    assert settle.worst_difference([20.0, 30.0], [22.0, 26.0]) == pytest.approx(4.0)
    assert settle.worst_difference([30.0, 20.0], [26.0, 22.0]) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        settle.worst_difference([20.0], [22.0, 26.0])
    with pytest.raises(ValueError):
        settle.worst_difference([math.nan, 1.0], [1.0, 1.0])


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "settle_out.txt"
    path.write_text("time v(out)\n" + "\n".join(f"{k * 1e-10:.4e} 1.9" for k in range(20)) + "\n2e-9 x\n")
    with pytest.raises(ValueError, match=":22:"):
        settle.read_waveform(path)
    with pytest.raises(ValueError, match="no such waveform"):
        settle.read_waveform(tmp_path / "none.txt")


def test_overshoot_both_signs():
    time = np.arange(0, 400e-9, 0.05e-9)
    ring = np.where(time > 104e-9, np.exp(-(time - 104e-9) / 8e-9) * np.sin(2 * np.pi * (time - 104e-9) / 20e-9), 0.0)
    # the first peak of sin(2 pi t / 20 ns) exp(-t / 8 ns): t = atan(2 pi 8 / 20) 20 ns / (2 pi) = 3.95 ns
    peak = math.exp(-3.95 / 8) * math.sin(2 * math.pi * 3.95 / 20)
    assert settle.overshoot(time, 1.9 + 0.1 * ring, 100e-9, +1) == pytest.approx(0.1 * peak, rel=0.01)
    assert settle.overshoot(time, 1.9 - 0.1 * ring, 100e-9, -1) == pytest.approx(-0.1 * peak, rel=0.01)


# SETTLE STEP FIGURES
def synthetic_settle(path):
    """Edges at 100 and 400 ns; CDAC at 1.4 then 2.4 V joins 4 ns after each and moves out by 0.6 V
    (cout = 2 pF x 0.4 / 0.6); out falls 1 V at 50 V/us in the second track phase; the hold node
    steps 0.3 mV at each edge."""
    time = np.arange(0, 700e-9, 0.05e-9)
    out = np.full_like(time, 2.4)
    cdac = np.where(time < 360e-9, 1.4, 2.4)
    hold = np.where(time < 360e-9, 2.4, 1.4) + np.where((time > 100e-9) & (time < 360e-9), 0.3e-3, 0.0)
    hold = hold + np.where(time > 400e-9, 0.3e-3, 0.0)
    first = (time > 104e-9) & (time < 360e-9)
    out[first] = 2.4 - 0.6 * np.exp(-(time[first] - 104e-9) / 3e-9)
    ramp = (time >= 360e-9) & (time < 380e-9)
    out[ramp] = 2.4 - 50e6 * (time[ramp] - 360e-9)
    out[time >= 380e-9] = 1.4
    second = time > 404e-9
    out[second] = 1.4 + 0.6 * np.exp(-(time[second] - 404e-9) / 3e-9)
    rows = [f"{t:.6e} {o:.9f} 0 {c:.6f} {h:.9f}" for t, o, c, h in zip(time, out, cdac, hold)]
    path.write_text(" time v(out) v(trk) v(cdac) v(xdut.hold)\n" + "\n".join(rows) + "\n")
    return path


def test_settle_step_figures(tmp_path):
    path = synthetic_settle(tmp_path / "settle_out.txt")
    values = fit.fit_step(path, [100e-9, 400e-9], [2.4, 1.4], [300.0, 120.0], 2e-12)
    assert values["sr_up"] == pytest.approx(300e6)
    assert values["sr_dn"] == pytest.approx(120e6)
    assert values["sr_int"] == pytest.approx(50e6, rel=0.01)
    assert values["cout"] == pytest.approx(2e-12 * 0.4 / 0.6, rel=0.02)
    assert values["ped"] == pytest.approx(0.3e-3, rel=0.01)


def test_settle_step_without_a_jump_fails(tmp_path):
    path = synthetic_settle(tmp_path / "settle_out.txt")
    with pytest.raises(ValueError, match="no charge-sharing jump"):
        fit.fit_step(path, [130e-9, 400e-9], [2.4, 1.4], [300.0, 120.0], 2e-12)
    with pytest.raises(ValueError, match="not two"):
        fit.fit_step(path, [100e-9], [2.4], [300.0], 2e-12)


def test_offset_from_the_settle_step(tmp_path):
    # out settles at 2.4 and 1.4 V on a hold node 0.3 mV higher: with A0 1e4 the offsets are
    # 2.4e-4 - 3e-4 and 1.4e-4 - 3e-4, mean -0.11 mV
    path = synthetic_settle(tmp_path / "settle_out.txt")
    assert fit.offset(path, [100e-9, 400e-9], [2.4, 1.4], 1e4) == pytest.approx(-0.11e-3, abs=1e-6)
