import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")  # one core a run, as the simulations
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from model import table  # noqa: E402

MIN_SAMPLES = 16
COHERENCE = 1e-4  # cycles in the record: how far from a whole number they may lie (leakage below -80 dBc)
FREE_FREQUENCY_GAIN = 2.0  # a record whose residual a free frequency cuts by this much is off frequency


@dataclass
class SineFit:
    offset: float  # V
    in_phase: float  # V, cosine term
    quadrature: float  # V, sine term
    amplitude: float  # V, peak
    residual_rms: float  # V
    sinad_db: float
    sfdr_db: float
    enob: float
    spur_bin: int  # DFT bin of the largest spur
    cycles: int  # M, input periods in the record
    count: int  # N, samples


def read_record(path):
    """Hold times (s), held samples (V) and the input frequency (Hz) from the sine deck's wrdata file
    (columns index, hold_s, out_v, fin_hz)."""
    data = table.read_rows(path, "record", 4, "index, hold_s, out_v, fin_hz")
    frequency = data[:, 3]
    if np.ptp(frequency) > 1e-9 * abs(frequency[0]):
        raise ValueError(f"{path}: the input frequency changes within the record")
    return data[:, 1], data[:, 2], float(frequency[0])


def coherence(time, frequency):
    """Cycles M and samples N of a coherent record: uniform sampling, a whole number of input periods,
    and M coprime with N, so that every sample falls on its own phase."""
    count = len(time)
    step = np.diff(time)
    period = float(np.mean(step))
    if period <= 0 or np.max(np.abs(step - period)) > 1e-3 * period:
        raise ValueError("the hold times are not uniform")
    cycles_exact = frequency * count * period
    cycles = round(cycles_exact)
    if abs(cycles_exact - cycles) > COHERENCE or cycles < 1:
        raise ValueError(f"{cycles_exact:.6f} input periods in the record: not coherent")
    if 2 * cycles >= count:
        raise ValueError(f"{cycles} periods in {count} samples: at or above Nyquist")
    if math.gcd(cycles, count) != 1:
        raise ValueError(f"{cycles} periods in {count} samples share a factor: samples repeat phases")
    return cycles, count


def three_parameter(time, samples, frequency):
    """IEEE Std 1241 three-parameter least-squares fit at a known frequency:
    x = A cos(w t) + B sin(w t) + C. Returns A, B, C and the residual."""
    w = 2 * math.pi * frequency
    basis = np.column_stack([np.cos(w * time), np.sin(w * time), np.ones_like(time)])
    (a, b, c), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return a, b, c, samples - basis @ np.array([a, b, c])


def four_parameter(time, samples, frequency, iterations=20):
    """IEEE Std 1241 four-parameter fit (the frequency free as well), from the known frequency.
    Returns the fitted frequency and the residual."""
    w = 2 * math.pi * frequency
    a, b, c, _ = three_parameter(time, samples, frequency)
    t = time - time[0]
    for _ in range(iterations):
        basis = np.column_stack([
            np.cos(w * t), np.sin(w * t), np.ones_like(t),
            -a * t * np.sin(w * t) + b * t * np.cos(w * t),
        ])
        (a, b, c, dw), *_ = np.linalg.lstsq(basis, samples, rcond=None)
        w += dw
        if abs(dw) * t[-1] < 1e-12:
            break
    fitted = a * np.cos(w * t) + b * np.sin(w * t) + c
    return w / (2 * math.pi), samples - fitted


def fit(time, samples, frequency):
    time = np.asarray(time, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if time.ndim != 1 or time.shape != samples.shape:
        raise ValueError("hold times and samples must be 1-D and of equal length")
    if len(time) < MIN_SAMPLES:
        raise ValueError(f"{len(time)} samples are too few for a fit (at least {MIN_SAMPLES})")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(samples))) or not math.isfinite(frequency):
        raise ValueError("the record holds nan or inf")
    cycles, count = coherence(time, frequency)

    tones = np.abs(np.fft.rfft(samples - np.mean(samples)))
    largest = int(np.argmax(tones))
    if largest != cycles:
        raise ValueError(f"the record's largest tone is in bin {largest}, not in bin {cycles}: "
                         "the record is not at the known frequency")

    a, b, c, residual = three_parameter(time, samples, frequency)
    amplitude = math.hypot(a, b)
    residual_rms = float(np.sqrt(np.mean(residual**2)))
    if amplitude == 0 or residual_rms == 0:
        raise ValueError("no sine or no residual in the record")

    # A record at another frequency leaves most of its residual to a drifting phase, which a free
    # frequency takes out; distortion and noise do not shrink that way.
    _, free_residual = four_parameter(time, samples, frequency)
    free_rms = float(np.sqrt(np.mean(free_residual**2)))
    if free_rms * FREE_FREQUENCY_GAIN < residual_rms:
        raise ValueError(f"the residual falls from {residual_rms:.3g} to {free_rms:.3g} V with the frequency "
                         "free: the record is not at the known frequency")

    # Spurs from the residual's DFT: in a coherent record the fit removes exactly the carrier's bin
    # and DC, so every other bin is the samples' own.
    spectrum = np.abs(np.fft.rfft(residual)) / count
    spectrum[1:(count + 1) // 2] *= 2  # one-sided peak amplitudes; DC and Nyquist once
    spectrum[0] = 0
    spectrum[cycles] = 0
    spur_bin = int(np.argmax(spectrum))
    spur = spectrum[spur_bin]
    if spur == 0:
        raise ValueError("no spur above zero in the residual")

    sinad_db = 20 * math.log10(amplitude / math.sqrt(2) / residual_rms)
    return SineFit(
        offset=float(c), in_phase=float(a), quadrature=float(b), amplitude=amplitude,
        residual_rms=residual_rms, sinad_db=sinad_db,
        sfdr_db=20 * math.log10(amplitude / spur), enob=(sinad_db - 1.76) / 6.02,
        spur_bin=spur_bin, cycles=cycles, count=count,
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description="SINAD, SFDR and ENOB of a coherent sine record")
    parser.add_argument("record", nargs="?", help="wrdata file (default $SIGNOFF_DIR/sine_record.txt)")
    args = parser.parse_args(argv)
    path = args.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sine_record.txt")
    try:
        result = fit(*read_record(path))
    except ValueError as error:
        print(f"sinefit: {error}", file=sys.stderr)
        return 1
    print(f"cycles = {result.cycles}")
    print(f"count = {result.count}")
    print(f"amplitude_v = {result.amplitude:.6g}")
    print(f"offset_v = {result.offset:.6g}")
    print(f"resid_rms_uv = {result.residual_rms * 1e6:.6g}")
    print(f"sinad_db = {result.sinad_db:.4f}")
    print(f"sfdr_db = {result.sfdr_db:.4f}")
    print(f"spur_bin = {result.spur_bin}")
    print(f"enob = {result.enob:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
