import math

import numpy as np
import pytest

from model import sinefit

# THE SINE DECK'S RECORD: 8 MS/s, 1.9 V + 0.5 V
PERIOD = 125e-9
OFFSET = 1.9
AMPLITUDE = 0.5


def record(count=64, cycles=3, harmonics=(), noise=0.0, seed=1, phase=0.3, frequency=None):
    """count samples of a sine with cycles periods in the record, hold times from 6.5 us;
    harmonics are (order, peak amplitude in V) pairs; noise is a white rms in V."""
    time = 6.5e-6 + PERIOD * np.arange(count)
    known = cycles / (count * PERIOD)
    actual = known if frequency is None else frequency
    x = OFFSET + AMPLITUDE * np.sin(2 * math.pi * actual * time + phase)
    for order, peak in harmonics:
        x = x + peak * np.sin(order * (2 * math.pi * actual * time + phase) + 0.7)
    if noise:
        x = x + np.random.default_rng(seed).normal(0, noise, count)
    return time, x, known


def write_record(path, time, samples, frequency):
    lines = [" index           hold_s          out_v           fin_hz"]
    lines += [f" {k:.8e} {t:.8e} {v:.8e} {frequency:.8e}" for k, (t, v) in enumerate(zip(time, samples))]
    path.write_text("\n".join(lines) + "\n")
    return path


# KNOWN HARMONIC: SFDR AND SINAD
@pytest.mark.parametrize("order,peak", [(3, 0.5e-3), (2, 2e-3)])
def test_harmonic_gives_sfdr_and_sinad(order, peak):
    r = sinefit.fit(*record(harmonics=[(order, peak)]))
    expected = 20 * math.log10(AMPLITUDE / peak)
    assert r.amplitude == pytest.approx(AMPLITUDE, rel=1e-6)
    assert r.offset == pytest.approx(OFFSET, abs=1e-9)
    assert r.sfdr_db == pytest.approx(expected, abs=0.01)
    assert r.sinad_db == pytest.approx(expected, abs=0.01)
    assert r.spur_bin == (order * 3) % 64 if (order * 3) % 64 <= 32 else 64 - (order * 3) % 64
    assert r.enob == pytest.approx((expected - 1.76) / 6.02, abs=0.01)


def test_two_harmonics_sfdr_picks_the_larger_in_either_order():
    small, large = 0.2e-3, 0.6e-3
    for pair in ([(2, small), (3, large)], [(2, large), (3, small)]):
        r = sinefit.fit(*record(harmonics=pair))
        assert r.sfdr_db == pytest.approx(20 * math.log10(AMPLITUDE / large), abs=0.01)
        assert r.sinad_db == pytest.approx(20 * math.log10(AMPLITUDE / math.hypot(small, large)), abs=0.01)


def test_harmonic_folded_above_nyquist():
    # the 3rd harmonic of 31 periods in 64 samples falls at bin 93 - 64 = 29
    r = sinefit.fit(*record(cycles=31, harmonics=[(3, 1e-3)]))
    assert r.spur_bin == 29
    assert r.sfdr_db == pytest.approx(20 * math.log10(AMPLITUDE / 1e-3), abs=0.01)


# WHITE NOISE FLOOR
def test_white_noise_gives_sinad():
    sigma = 200e-6
    r = sinefit.fit(*record(count=4096, cycles=1001, noise=sigma))
    expected = 20 * math.log10(AMPLITUDE / math.sqrt(2) / sigma)  # 64.95 dB
    assert r.sinad_db == pytest.approx(expected, abs=0.2)
    assert r.sfdr_db > r.sinad_db


def test_noise_twice_as_large_is_6db_lower():
    low = sinefit.fit(*record(count=4096, cycles=1001, noise=100e-6, seed=3))
    high = sinefit.fit(*record(count=4096, cycles=1001, noise=200e-6, seed=3))
    assert low.sinad_db - high.sinad_db == pytest.approx(6.02, abs=0.05)


# THE FILE
def test_record_file(tmp_path):
    time, x, f = record(harmonics=[(3, 1e-3)])
    path = write_record(tmp_path / "sine_record.txt", time, x, f)
    assert sinefit.main([str(path)]) == 0
    t, v, frequency = sinefit.read_record(path)
    assert frequency == pytest.approx(f, rel=1e-8)
    assert len(t) == 64


def test_missing_file_fails(tmp_path):
    assert sinefit.main([str(tmp_path / "none.txt")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "sine_record.txt"
    path.write_text(" index hold_s out_v fin_hz\n 0 6.5e-6 1.9 5.8e5\n 1 6.6e-6 nan?? 5.8e5\n")
    assert sinefit.main([str(path)]) == 1
    path.write_text(" index hold_s out_v fin_hz\n 0 6.5e-6 1.9\n")
    assert sinefit.main([str(path)]) == 1
    path.write_text("")
    assert sinefit.main([str(path)]) == 1


def test_hold_times_with_femtosecond_jitter_pass():
    # the deck reads each hold edge by interpolation, so the steps differ by a few fs
    time, x, known = record(cycles=31)
    time = time + np.random.default_rng(5).normal(0, 20e-15, len(time))
    r = sinefit.fit(time, x, known)
    assert r.cycles == 31
    assert r.sinad_db > 100


# RECORDS THAT MUST NOT GIVE A FIGURE
def test_too_few_samples():
    with pytest.raises(ValueError, match="too few"):
        sinefit.fit(*record(count=8, cycles=3))


def test_wrong_frequency_fails():
    # the record holds 3.06 periods while the deck claims 3
    time, x, known = record(frequency=3.06 / (64 * PERIOD))
    with pytest.raises(ValueError, match="not at the known frequency"):
        sinefit.fit(time, x, known)


def test_other_coherent_frequency_fails():
    # 5 periods in the record against a claim of 3
    time, x, _ = record(cycles=5)
    with pytest.raises(ValueError, match="not at the known frequency"):
        sinefit.fit(time, x, 3 / (64 * PERIOD))


def test_non_coherent_claim_fails():
    time, x, known = record()
    with pytest.raises(ValueError, match="not coherent"):
        sinefit.fit(time, x, known * 3.5 / 3)


def test_cycles_sharing_a_factor_fail():
    with pytest.raises(ValueError, match="share a factor"):
        sinefit.fit(*record(cycles=4))


def test_nan_fails():
    time, x, known = record()
    x[5] = np.nan
    with pytest.raises(ValueError, match="nan"):
        sinefit.fit(time, x, known)
