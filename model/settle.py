"""Time to settle within 0.5 mV after a hold edge, measured as benches/settle.sp measures it."""

import math
from pathlib import Path

import numpy as np

from model import table

BAND = 0.5e-3     # V
FINAL_AT = 240e-9  # s after the hold edge


def read_waveform(path, columns=(1,)):
    """Time and the given columns of a whitespace table; a first line of names is skipped."""
    data = table.read_rows(path, "waveform")
    if data.shape[1] <= max(columns):
        raise ValueError(f"{path}: {data.shape[1]} columns")
    if len(data) < 10:
        raise ValueError(f"{path}: too few rows")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: nan, inf or time going back")
    return (data[:, 0],) + tuple(data[:, c] for c in columns)


def settle_time(time, value, edge):
    """The last time |v - final| exceeds BAND between the edge and FINAL_AT after it, from the edge,
    with final = v(edge + FINAL_AT); interpolated linearly, as ngspice's meas ... cross=last."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    end = edge + FINAL_AT
    if time[0] > edge or time[-1] < end:
        raise ValueError(f"the waveform does not cover {edge:.6g} .. {end:.6g} s")
    final = float(np.interp(end, time, value))
    inside = (time >= edge) & (time <= end)
    t = time[inside]
    error = np.abs(value[inside] - final) - BAND
    above = np.nonzero(error > 0)[0]
    if not len(above):
        return 0.0, final
    k = above[-1]
    if k == len(t) - 1:
        raise ValueError("out is not settled at the end of the window")
    crossing = t[k] + (t[k + 1] - t[k]) * error[k] / (error[k] - error[k + 1])
    return float(crossing - edge), final


def overshoot(time, value, edge, sign, start=5e-9, stop=20e-9):
    """The first overshoot past final (sign +1 above it, -1 below) between START and STOP after the edge."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    final = float(np.interp(edge + FINAL_AT, time, value))
    inside = (time >= edge + start) & (time <= edge + stop)
    if inside.sum() < 3 or time[-1] < edge + FINAL_AT:
        raise ValueError(f"the waveform does not cover the overshoot after {edge:.6g} s")
    return float(sign * np.max(sign * (value[inside] - final)))


def worst_difference(model, transistors):
    """The worst |model - transistors| over pairs given in the same order; nan is an error."""
    if len(model) != len(transistors) or not len(model):
        raise ValueError("settling times of the model and the transistors do not pair up")
    differences = [abs(a - b) for a, b in zip(model, transistors)]
    if not all(math.isfinite(d) for d in differences):
        raise ValueError("a settling time is not finite")
    return max(differences)
