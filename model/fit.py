"""Parameters of the real-number model (model/rh_tah.sv) from the transistor runs at one corner."""

import argparse
import math
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from model import poles, settle  # noqa: E402

# name: (unit, meaning) in the order that the parameter file lists them
NAMES = {
    "vos": ("V", "input-referred offset at code 32, out - hold at 2.4 and 1.4 V less the gain error"),
    "lsb": ("V/code", "trim step, positive when a higher code moves out up (trim deck)"),
    "a0": ("V/V", "dc loop gain"),
    "gb": ("Hz", "A0 p1"),
    "p2": ("Hz", "second pole of the crossover-band fit"),
    "z1": ("Hz", "zero of the crossover-band fit, negative in the right half plane"),
    "sr_up": ("V/s", "output slew up, the second stage's (settle step)"),
    "sr_dn": ("V/s", "output slew down, the second stage's (settle step)"),
    "sr_int": ("V/s", "first stage's slew, fitted to the first overshoot of the upward settle step"),
    "t_bit": ("s", "comparator read time after trk_r falls, rh_cal's decision (cmp deck)"),
    "vth_cmp": ("V", "signed: the comparator turns where hold - vref + vos - lsb / 2 + vth_cmp = 0 (cmp deck)"),
    "ped": ("V", "pedestal on the hold node at each gate's opening (mean of 2.4 and 1.4 V)"),
    "ok_rise": ("ratio", "bias_ok rises when ok_rise x avdd > vref (vref present)"),
    "ok_hyst": ("V", "bias_ok falls ok_hyst below the rising level"),
    "cload": ("F", "CDAC"),
    "chold": ("F", "hold capacitor with the gates (gate deck)"),
    "cout": ("F", "out's own capacitance against the CDAC's charge"),
    "ron": ("Ohm", "sampling gate, mean of 1.4, 1.9 and 2.4 V (gate deck)"),
    "t_wake": ("s", "bias_ok's rise after a power-down ends, avdd and vref present"),
}

# Design figures, not rerun at each corner. The model bench takes every other parameter from its own
# runs at the corner.
DESIGN = {
    "ok_rise": 0.70,
    "ok_hyst": 0.1,
    "cload": 2.0e-12,    # cap_cmim 36.5 x 36.5 um
}

BAND = (0.1, 3.0)  # crossover band of the loop fit, in units of the loop's ugf


# PARAMETER FILE
def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such parameter file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: not 'name value': {line.strip()!r}")
        name, value = fields
        if name not in NAMES:
            raise ValueError(f"{path}:{number}: unknown parameter {name!r}")
        if name in values:
            raise ValueError(f"{path}:{number}: {name} given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: {value!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{path}:{number}: {name} is not finite")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return values


def write_params(path, values, note=""):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"missing {', '.join(missing)}")
    lines = [f"# {note}"] if note else []
    for name, (unit, meaning) in NAMES.items():
        value = values[name]
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        lines.append(f"{name:8s} {value:.6g}  # {unit}, {meaning}")
    Path(path).write_text("\n".join(lines) + "\n")


# LOOP GAIN
def loop_model(frequency, a0, gb, p2, z1):
    """A0 (1 + s/wz1) / ((1 + s/wp1)(1 + s/wp2)), wp1 = 2 pi gb / a0; z1 < 0 is a right-half-plane zero."""
    s = 2j * math.pi * np.asarray(frequency)
    return a0 * (1 + s / (2 * math.pi * z1)) / ((1 + s * a0 / (2 * math.pi * gb)) * (1 + s / (2 * math.pi * p2)))


def _residual(x, frequency, response, a0):
    gb, p2, inverse_z = math.exp(x[0]), math.exp(x[1]), x[2]
    s = 2j * math.pi * frequency
    model = a0 * (1 + s * inverse_z / (2 * math.pi * gb)) / ((1 + s * a0 / (2 * math.pi * gb)) * (1 + s / (2 * math.pi * p2)))
    error = np.log(model / response)
    return np.concatenate([error.real, error.imag])


def fit_loop(frequency, response, band=BAND):
    """A0 at the lowest frequency, then GB, p2 and z1 over the crossover band (least squares on the
    log of the ratio, Levenberg-Marquardt). Returns a0, gb, p2, z1 (Hz) and the rms log error."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 20:
        raise ValueError("the sweep must be 1-D, of equal lengths and at least 20 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("the sweep holds nan or inf")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    magnitude = np.abs(response)
    a0 = float(magnitude[0])
    if a0 <= 10:
        raise ValueError(f"dc loop gain {a0:.3g} is too low for a loop")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below) or below[0] == 0:
        raise ValueError("the loop gain never crosses 1 inside the sweep")
    k = below[0]
    ugf = float(np.exp(np.interp(0.0, [math.log(magnitude[k]), math.log(magnitude[k - 1])],
                                 [math.log(frequency[k]), math.log(frequency[k - 1])])))
    inside = (frequency >= band[0] * ugf) & (frequency <= band[1] * ugf)
    if inside.sum() < 8:
        raise ValueError(f"{inside.sum()} points in the crossover band are too few")
    f, h = frequency[inside], response[inside]

    phase = math.degrees(np.angle(np.interp(ugf, frequency, response.real) + 1j * np.interp(ugf, frequency, response.imag)))
    margin = max(180 + phase if phase < 0 else 180 - phase, 20.0)
    p2_start = ugf / math.tan(math.radians(min(margin, 85.0)))
    best = None
    for inverse_z in (0.0, 0.2, -0.2):
        x = np.array([math.log(ugf), math.log(p2_start), inverse_z])
        damping = 1e-3
        cost = float(np.sum(_residual(x, f, h, a0) ** 2))
        for _ in range(200):
            r = _residual(x, f, h, a0)
            jacobian = np.empty((len(r), 3))
            for j in range(3):
                step = np.zeros(3)
                step[j] = 1e-6
                jacobian[:, j] = (_residual(x + step, f, h, a0) - r) / 1e-6
            normal = jacobian.T @ jacobian
            gradient = jacobian.T @ r
            update = -np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            trial = x + update
            trial_cost = float(np.sum(_residual(trial, f, h, a0) ** 2))
            if trial_cost < cost:
                x, cost = trial, trial_cost
                damping = max(damping / 3, 1e-9)
                if np.max(np.abs(update)) < 1e-10:
                    break
            else:
                damping *= 4
                if damping > 1e8:
                    break
        if best is None or cost < best[1]:
            best = (x, cost)
    x, cost = best
    gb, p2 = math.exp(x[0]), math.exp(x[1])
    z1 = gb / x[2] if abs(x[2]) > 1e-9 else math.copysign(1e15, x[2] or 1.0)
    return {"a0": a0, "gb": gb, "p2": p2, "z1": z1, "error": math.sqrt(cost / (2 * inside.sum())), "ugf": ugf}


# SETTLE STEP
def fit_step(path, edges, finals, slews, cload):
    """Slews, out's own capacitance and the pedestal from the settle deck's waveform (time, out, trk,
    cdac, hold).

    sr_up and sr_dn are the deck's own sr_vus (first conversion upwards, second downwards); sr_int
    starts as the steepest fall of out while it tracks the 1 V input step of the second conversion
    (the bench then fits it to the first overshoot); cout comes from the charge-sharing extreme after
    each connection; ped is the hold node's step across each hold edge, averaged."""
    time, out, cdac, hold = settle.read_waveform(path, columns=(1, 3, 4))
    if len(edges) != 2 or len(finals) != 2 or len(slews) != 2:
        raise ValueError("the settle deck gave not two hold edges, finals and slews")
    track = (time > edges[0] + 250e-9) & (time < edges[1])
    if track.sum() < 10:
        raise ValueError("the settle waveform has no second track phase")
    sr_int = float(-np.min(np.gradient(out[track], time[track])))
    capacitance = []
    for edge, final in zip(edges, finals):
        window = (time > edge + 3e-9) & (time < edge + 15e-9)
        if window.sum() < 5:
            raise ValueError("the settle waveform has no points after a hold edge")
        level = float(np.interp(edge + 3.9e-9, time, cdac))
        index = np.argmax(np.abs(out[window] - final))
        extreme = out[window][index]
        jump = extreme - final
        if abs(jump) < 0.05 or abs(level - final) < 0.2:
            raise ValueError(f"no charge-sharing jump after the hold edge at {edge:.4g} s")
        capacitance.append(cload * (level - extreme) / jump)
    steps = [float(np.interp(edge + 3e-9, time, hold) - np.interp(edge - 1e-9, time, hold)) for edge in edges]
    values = {"sr_up": slews[0] * 1e6, "sr_dn": slews[1] * 1e6, "sr_int": sr_int,
              "cout": float(np.mean(capacitance))}
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value:.4g} from the settle step is not a positive number")
    if not all(math.isfinite(step) and abs(step) < 0.05 for step in steps):
        raise ValueError(f"the hold node's steps at the hold edges {steps} are no pedestal")
    values["ped"] = float(np.mean(steps))
    return values


def offset(path, edges, finals, a0):
    """Input-referred offset: out's final value over the loop's gain less the hold node's, averaged
    over the two held levels of the settle step."""
    time, hold = settle.read_waveform(path, columns=(4,))
    offsets = []
    for edge, final in zip(edges, finals):
        held = float(np.interp(edge + settle.FINAL_AT, time, hold))
        offsets.append(final * (1 + 1 / a0) - held)
    if not all(math.isfinite(v) and abs(v) < 0.05 for v in offsets):
        raise ValueError(f"offsets {offsets} from the settle step are not an offset")
    return float(np.mean(offsets))


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's parameter file from a loop sweep (wrdata)")
    parser.add_argument("sweep")
    parser.add_argument("params")
    args = parser.parse_args(argv)
    try:
        loop = fit_loop(*poles.read_sweep(args.sweep))
    except ValueError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    for name in ("a0", "gb", "p2", "z1", "error"):
        print(f"{name} = {loop[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
