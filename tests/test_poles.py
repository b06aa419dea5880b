import math

import numpy as np
import pytest

from model import poles

# THE OTA_PZ SWEEP (dec 40, 1 Hz to 10 GHz)
FREQUENCY = np.logspace(0, 10, 401)
S = 2j * math.pi * FREQUENCY
GB = 2 * math.pi * 60e6  # rad/s
A0 = 1e4  # 80 dB


def response(p2, zeros=(), others=(), a0=A0, p1=GB / A0):
    """a0 / ((1 + s/p1)(1 + s/p2)) with more poles and zeros; each root given as a multiple of GB
    (60 MHz), negative for a left-half-plane root, complex for a pair."""
    h = a0 / (1 + S / p1)
    for root in (p2, *others):
        for value in ([root, np.conj(root)] if np.iscomplex(root) else [root]):
            h = h / (1 - S / (value * GB))
    for root in zeros:
        for value in ([root, np.conj(root)] if np.iscomplex(root) else [root]):
            h = h * (1 - S / (value * GB))
    return h


def write_sweep(path, frequency, h):
    lines = [" frequency         real(ota)         imag(ota)"]
    lines += [f" {f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(frequency, h)]
    path.write_text("\n".join(lines) + "\n")
    return path


# TWO POLES AND ONE ZERO
def test_two_poles_left_zero():
    r = poles.placement(FREQUENCY, response(-3, zeros=[-1.5]))
    assert r.gb_hz == pytest.approx(60e6, rel=0.01)
    assert r.a0_db == pytest.approx(80, abs=0.05)
    assert r.p2_gb == pytest.approx(3.0, rel=0.01)
    assert r.p2_q == pytest.approx(0.5, rel=0.01)
    assert r.z1_gb == pytest.approx(1.5, rel=0.01)
    assert not r.z1_rhp


def test_two_poles_right_zero():
    r = poles.placement(FREQUENCY, response(-3, zeros=[12]))
    assert r.p2_gb == pytest.approx(3.0, rel=0.01)
    assert r.z1_gb == pytest.approx(12, rel=0.01)
    assert r.z1_rhp


# A THIRD POLE AT 6 GB
def test_third_pole_at_6gb():
    r = poles.placement(FREQUENCY, response(-2.5, zeros=[-12], others=[-6]))
    assert r.p2_gb == pytest.approx(2.5, rel=0.01)
    assert r.z1_gb == pytest.approx(12, rel=0.01)
    assert not r.z1_rhp


def test_third_pole_at_6gb_right_zero_and_fourth_pole():
    r = poles.placement(FREQUENCY, response(-2.5, zeros=[12], others=[-6, -15]))
    assert r.p2_gb == pytest.approx(2.5, rel=0.01)
    assert r.z1_gb == pytest.approx(12, rel=0.01)
    assert r.z1_rhp


# NEAREST POLE AND ZERO, BOTH ORDERS
def test_p2_is_the_lower_of_two_poles_both_orders():
    for p2, other in [(-8, -6), (-6, -8)]:
        r = poles.placement(FREQUENCY, response(p2, zeros=[-20], others=[other]))
        assert r.p2_gb == pytest.approx(6, rel=0.01)


def test_z1_is_the_nearer_of_two_zeros_both_orders():
    r = poles.placement(FREQUENCY, response(-3, zeros=[-4, 12], others=[-9]))
    assert r.z1_gb == pytest.approx(4, rel=0.01)
    assert not r.z1_rhp
    r = poles.placement(FREQUENCY, response(-3, zeros=[12, -4], others=[-9]))
    assert r.z1_gb == pytest.approx(4, rel=0.01)
    r = poles.placement(FREQUENCY, response(-3, zeros=[4, -12], others=[-9]))
    assert r.z1_gb == pytest.approx(4, rel=0.01)
    assert r.z1_rhp


def test_complex_p2_pair():
    # |p2| = 3 GB at Q = 0.8: p = 3 GB (-1/(2Q) +- j sqrt(1 - 1/(4Q^2)))
    pair = 3 * complex(-1 / 1.6, math.sqrt(1 - 1 / 2.56))
    r = poles.placement(FREQUENCY, response(pair, zeros=[-15]))
    assert r.p2_gb == pytest.approx(3.0, rel=0.01)
    assert r.p2_q == pytest.approx(0.8, rel=0.02)


def test_doublet_below_gb_is_left_out():
    # a pole at 0.5 GB with a zero 2 % above it (a slow-settling doublet) is not p2 or z1
    r = poles.placement(FREQUENCY, response(-3, zeros=[-0.51, -12], others=[-0.5]))
    assert r.p2_gb == pytest.approx(3.0, rel=0.01)
    assert r.z1_gb == pytest.approx(12, rel=0.01)


def test_load_pair_near_10gb_is_left_out():
    # the CDAC's switch and capacitor: a zero with a pole 10 % above it, not the compensation's z1
    r = poles.placement(FREQUENCY, response(-2.4, zeros=[-11, 15], others=[-12.1]))
    assert r.p2_gb == pytest.approx(2.4, rel=0.01)
    assert r.z1_gb == pytest.approx(15, rel=0.01)
    assert r.z1_rhp


def test_zero_beside_a_complex_p2_is_kept():
    # a left-half-plane zero at 2.8 GB under a p2 pair of 3.35 GB at Q 0.53 lends phase and is z1
    pair = 3.35 * complex(-1 / 1.06, math.sqrt(1 - 1 / 1.06**2))
    r = poles.placement(FREQUENCY, response(pair, zeros=[-2.8], others=[-9]))
    assert r.p2_gb == pytest.approx(3.35, rel=0.01)
    assert r.z1_gb == pytest.approx(2.8, rel=0.01)
    assert not r.z1_rhp


def test_zero_on_p2_cancels_it():
    # a zero 10 % below p2 leaves the next pole as the first non-dominant one
    r = poles.placement(FREQUENCY, response(-3, zeros=[-2.7, 14], others=[-7]))
    assert r.p2_gb == pytest.approx(7, rel=0.01)
    assert r.z1_gb == pytest.approx(14, rel=0.01)


def test_ring_half_period_two_poles():
    # p2 = 2 GB, z = 40 GB: s^2 + 2.05 GB s + 2 GB^2 = 0, so the closed-loop pair sits at
    # GB (-1.025 +- 0.9744 j): damping 0.725, half period pi / (0.9744 GB) = 8.55 ns
    r = poles.placement(FREQUENCY, response(-2, zeros=[-40]))
    assert r.ring_half_ns == pytest.approx(8.55, rel=0.01)
    assert r.ring_zeta == pytest.approx(0.725, rel=0.01)


# WRONG VALUES
def test_factor_two_is_caught():
    r = poles.placement(FREQUENCY, response(-4.4, zeros=[20]))
    assert r.p2_gb != pytest.approx(2.2, rel=0.1)
    assert r.z1_gb != pytest.approx(10, rel=0.1)
    # twice the gain on the same p1: GB doubles and each root halves against it
    r = poles.placement(FREQUENCY, response(-2.2, zeros=[10], a0=2e4))
    assert r.gb_hz == pytest.approx(120e6, rel=0.01)
    assert r.p2_gb == pytest.approx(1.1, rel=0.01)
    assert r.z1_gb == pytest.approx(5, rel=0.01)


def test_no_dominant_pole_fails():
    with pytest.raises(ValueError, match="dominant"):
        poles.placement(FREQUENCY, response(-3, zeros=[-12], a0=2, p1=GB))


# INPUTS
def test_read_sweep_round_trip(tmp_path):
    h = response(-3, zeros=[12])
    frequency, read = poles.read_sweep(write_sweep(tmp_path / "ota_ol.txt", FREQUENCY, h))
    assert np.allclose(frequency, FREQUENCY, rtol=1e-9)
    assert np.allclose(read, h, rtol=1e-9)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(ValueError, match="no such sweep"):
        poles.read_sweep(tmp_path / "ota_ol.txt")
    assert poles.main([str(tmp_path / "ota_ol.txt"), str(tmp_path / "ota_rz.txt"),
                       str(tmp_path / "ota_load.txt")]) == 1


def test_garbled_row_fails(tmp_path):
    path = write_sweep(tmp_path / "ota_ol.txt", FREQUENCY, response(-3, zeros=[12]))
    lines = path.read_text().splitlines()
    lines[100] = " 1.0e+05 2.0e+03 nan?"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=":101:"):
        poles.read_sweep(path)


def test_short_row_and_empty_file_fail(tmp_path):
    path = write_sweep(tmp_path / "ota_ol.txt", FREQUENCY, response(-3, zeros=[12]))
    lines = path.read_text().splitlines()
    lines[50] = " 1.0e+05 2.0e+03"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="2 columns"):
        poles.read_sweep(path)
    path.write_text(" frequency         real(ota)         imag(ota)\n")
    with pytest.raises(ValueError, match="no data"):
        poles.read_sweep(path)


def test_nan_and_short_sweep_fail():
    h = response(-3, zeros=[12])
    h[200] = complex(math.nan, 0)
    with pytest.raises(ValueError, match="nan"):
        poles.placement(FREQUENCY, h)
    with pytest.raises(ValueError, match="too few"):
        poles.placement(FREQUENCY[:10], response(-3, zeros=[12])[:10])
    with pytest.raises(ValueError, match="rising"):
        poles.placement(FREQUENCY[::-1], response(-3, zeros=[12])[::-1])


def sweeps(tmp_path, nominal, rz_run, load_run):
    return [str(write_sweep(tmp_path / name, FREQUENCY, h))
            for name, h in (("ota_ol.txt", nominal), ("ota_rz.txt", rz_run), ("ota_load.txt", load_run))]


def figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_main_prints_the_figures(tmp_path, capsys):
    paths = sweeps(tmp_path, response(-2.5, zeros=[12, -30], others=[-6]),
                   response(-2.5, zeros=[8, -30], others=[-6]), response(-2.5, zeros=[12, -45], others=[-6]))
    assert poles.main(paths) == 0
    values = figures(capsys)
    assert float(values["gb_mhz"]) == pytest.approx(60, rel=0.01)
    assert float(values["p2_gb"]) == pytest.approx(2.5, rel=0.01)
    assert float(values["z1_gb"]) == pytest.approx(12, rel=0.01)
    assert values["z1_rhp"] == "1"
    assert float(values["z_load_gb"]) == pytest.approx(30, rel=0.01)
    assert values["z_load_rhp"] == "0"


# ZEROS NAMED BY THE RUN THAT MOVES THEM
def named(nominal, rz_run, load_run):
    return poles.named_placement(*((FREQUENCY, h) for h in (nominal, rz_run, load_run)))[1]


@pytest.mark.parametrize("rz_zero, load_zero", [(12, -9), (-9, 12)])
def test_zero_that_follows_rz_is_z1_both_orders(rz_zero, load_zero):
    # the load's zero below or above the compensation's, in either half plane
    nominal = response(-2.5, zeros=[rz_zero, load_zero], others=[-6])
    rz_run = response(-2.5, zeros=[rz_zero * 1.4, load_zero], others=[-6])
    load_run = response(-2.5, zeros=[rz_zero, load_zero * 1.5], others=[-6])
    result = named(nominal, rz_run, load_run)
    assert abs(result.z1) / GB == pytest.approx(abs(rz_zero), rel=0.01)
    assert (result.z1.real > 0) == (rz_zero > 0)
    assert result.z1_shift == pytest.approx(0.4, abs=0.02)
    assert abs(result.load) / GB == pytest.approx(abs(load_zero), rel=0.01)
    assert (result.load.real > 0) == (load_zero > 0)


def test_zero_moved_by_both_runs_is_named_by_the_larger_shift():
    nominal = response(-2.5, zeros=[-9, 15], others=[-6])
    rz_run = response(-2.5, zeros=[-11, 10], others=[-6])
    load_run = response(-2.5, zeros=[-13, 15], others=[-6])
    result = named(nominal, rz_run, load_run)
    assert abs(result.z1) / GB == pytest.approx(15, rel=0.01)
    assert abs(result.load) / GB == pytest.approx(9, rel=0.01)


def test_no_load_zero_is_nan():
    nominal = response(-2.5, zeros=[12, -30], others=[-6])
    result = named(nominal, response(-2.5, zeros=[8, -30], others=[-6]),
                   response(-2.5, zeros=[12, -30.3], others=[-6]))
    assert abs(result.z1) / GB == pytest.approx(12, rel=0.01)
    assert math.isnan(result.load_shift)


def test_zero_that_moves_with_the_load_too_is_not_z1():
    # shifts 30 % with Rz and 10 % with the load: under DOMINANCE, so nothing follows Rz
    nominal = response(-2.5, zeros=[12], others=[-6])
    with pytest.raises(ValueError, match="follows Rz"):
        named(nominal, response(-2.5, zeros=[8.4], others=[-6]), response(-2.5, zeros=[13.2], others=[-6]))


def test_nothing_moves_fails(tmp_path, capsys):
    nominal = response(-2.5, zeros=[12, -30], others=[-6])
    slightly = response(-2.5, zeros=[12.1, -30], others=[-6])
    with pytest.raises(ValueError, match="follows Rz"):
        named(nominal, slightly, response(-2.5, zeros=[12, -30.2], others=[-6]))
    assert poles.main(sweeps(tmp_path, nominal, slightly, response(-2.5, zeros=[12, -45], others=[-6]))) == 1
    assert figures(capsys) == {"z1_gb": "0"}


def test_zero_beyond_the_band_is_not_named():
    nominal = response(-2.5, zeros=[-30, 120], others=[-6])
    with pytest.raises(ValueError, match="follows Rz"):
        named(nominal, response(-2.5, zeros=[-30, 60], others=[-6]), response(-2.5, zeros=[-45, 120], others=[-6]))


def test_run_that_changed_nothing_fails():
    nominal = response(-2.5, zeros=[12, -30], others=[-6])
    other = response(-2.5, zeros=[8, -30], others=[-6])
    with pytest.raises(ValueError, match="changed nothing"):
        named(nominal, nominal, other)
    with pytest.raises(ValueError, match="one response"):
        named(nominal, other, other)


def test_run_at_another_operating_point_fails():
    nominal = response(-2.5, zeros=[12, -30], others=[-6])
    with pytest.raises(ValueError, match="not the nominal one"):
        named(nominal, response(-2.5, zeros=[8, -30], others=[-6], a0=A0 * 0.9),
              response(-2.5, zeros=[12, -45], others=[-6]))
