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

DOUBLET = 0.15  # a pole and a zero closer than this share of the pole's magnitude cancel
ORDERS = range(3, 15)
TOLERANCE = 1e-5  # rms relative error that ends the search for an order
MOVE = 0.10  # a zero that shifts by this share of its magnitude moved with the run
DOMINANCE = 5.0  # the compensation's zero shifts this many times as far with Rz as with the load
BAND = 0.5  # zeros are named up to this share of the sweep's top frequency


@dataclass
class Fit:
    poles: np.ndarray  # rad/s
    zeros: np.ndarray  # rad/s
    closed: np.ndarray  # rad/s, poles of H / (1 + H)
    gain: float  # H(0)
    error: float  # rms relative error over the sweep


@dataclass
class Placement:
    a0_db: float
    gb_hz: float  # A0 |p1| / 2 pi
    p1_hz: float
    p2_hz: float  # |p2| / 2 pi, the first non-dominant pole
    p2_q: float  # 0.5 for a real pole
    z1_hz: float  # |z1| / 2 pi, the first zero
    z1_rhp: bool  # z1 in the right half plane
    p2_gb: float
    z1_gb: float
    ring_half_ns: float  # pi / Im of the least damped closed-loop pair, nan without one
    ring_zeta: float
    order: int
    error: float


def read_sweep(path):
    """Frequency (Hz) and complex response from ngspice's wrdata (columns frequency, real, imag)."""
    data = table.read_rows(path, "sweep", 3, "frequency, real, imag")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def _check(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise ValueError("frequency and response must be 1-D and of equal length")
    if len(frequency) < 20:
        raise ValueError(f"{len(frequency)} points are too few for a fit")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("the sweep holds nan or inf")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(response == 0):
        raise ValueError("the response is zero at some frequency")
    return frequency, response


# VECTOR FITTING ON REAL BASIS FUNCTIONS
def _basis(s, poles):
    """Columns of the real basis of partial fractions; complex poles come as (a, conj a) pairs."""
    columns = []
    k = 0
    while k < len(poles):
        a = poles[k]
        if a.imag == 0:
            columns.append(1 / (s - a.real))
            k += 1
        else:
            columns.append(1 / (s - a) + 1 / (s - a.conjugate()))
            columns.append(1j / (s - a) - 1j / (s - a.conjugate()))
            k += 2
    return np.array(columns).T


def _state(poles):
    """Real block-diagonal A and input vector b matching _basis."""
    n = len(poles)
    a_matrix = np.zeros((n, n))
    b = np.zeros(n)
    k = 0
    while k < n:
        a = poles[k]
        if a.imag == 0:
            a_matrix[k, k] = a.real
            b[k] = 1
            k += 1
        else:
            a_matrix[k:k + 2, k:k + 2] = [[a.real, a.imag], [-a.imag, a.real]]
            b[k:k + 2] = [2, 0]
            k += 2
    return a_matrix, b


def _order_poles(values):
    """Stable, real or in conjugate pairs (positive imaginary part first), by magnitude."""
    values = np.asarray(values, dtype=complex)
    values = np.where(values.real > 0, -values.conjugate(), values)  # flip unstable poles
    real = [complex(v.real, 0) for v in values if abs(v.imag) <= 1e-9 * abs(v)]
    upper = [v for v in values if v.imag > 1e-9 * abs(v)]
    groups = [[v] for v in real] + [[v, v.conjugate()] for v in upper]
    groups.sort(key=lambda group: abs(group[0]))
    return np.array([v for group in groups for v in group])


def _starting_poles(omega, order):
    """Complex pairs with small damping, log-spaced over the band, and one real pole if odd."""
    pairs = order // 2
    beta = np.geomspace(omega[0], omega[-1], pairs + 2)[1:-1] if pairs else []
    poles = [complex(-b / 100, b) for b in beta]
    poles = [v for p in poles for v in (p, p.conjugate())]
    if order % 2:
        poles.append(complex(-math.sqrt(omega[0] * omega[-1]), 0))
    return _order_poles(poles)


def _relocate(s, response, weight, poles):
    """One pole relocation step of relaxed vector fitting."""
    phi = _basis(s, poles)
    n = phi.shape[1]
    ones = np.ones((len(s), 1))
    rows = np.hstack([phi, ones, -response[:, None] * phi, -response[:, None] * ones]) * weight[:, None]
    system = np.vstack([rows.real, rows.imag])
    rhs = np.zeros(2 * len(s))
    # relaxation: the mean of sigma over the band is fixed at 1
    norm = np.hstack([np.zeros(n + 1), np.sum(phi, axis=0).real, [len(s)]]) / len(s)
    scale = np.linalg.norm(system) / len(s)
    system = np.vstack([system, scale * norm])
    rhs = np.append(rhs, scale)
    solution = np.linalg.lstsq(system, rhs, rcond=None)[0]
    c_sigma = solution[n + 1:2 * n + 1]
    d_sigma = solution[2 * n + 1]
    if abs(d_sigma) < 1e-8:
        d_sigma = math.copysign(1e-8, d_sigma or 1.0)
    a_matrix, b = _state(poles)
    return _order_poles(np.linalg.eigvals(a_matrix - np.outer(b, c_sigma) / d_sigma))


def _residues(s, response, weight, poles):
    """Residue coordinates and constant term for fixed poles; returns them and the fitted response."""
    phi = np.hstack([_basis(s, poles), np.ones((len(s), 1))])
    rows = phi * weight[:, None]
    system = np.vstack([rows.real, rows.imag])
    rhs = np.concatenate([(response * weight).real, (response * weight).imag])
    solution = np.linalg.lstsq(system, rhs, rcond=None)[0]
    return solution[:-1], solution[-1], phi @ solution


def _zeros(poles, c, d):
    """Zeros of d + c (sI - A)^-1 b, the finite eigenvalues of the pencil (M, N).

    M = [[A, b], [c, d]] and N = diag(I, 0). An amplifier's H(0) is not zero, so M is invertible:
    each eigenvalue mu of M^-1 N gives a zero 1/mu, and zeros at infinity (any relative degree) give 0."""
    a_matrix, b = _state(poles)
    n = len(b)
    m = np.block([[a_matrix, b[:, None]], [c[None, :], np.array([[d]])]])
    e = np.diag(np.append(np.ones(n), 0.0))
    mu = np.linalg.eigvals(np.linalg.solve(m, e))
    mu = mu[np.abs(mu) > 1e-12 * np.max(np.abs(mu))]
    return 1 / mu


def fit(frequency, response, order=None, iterations=30):
    """Fit a rational function of the given order (or the lowest in ORDERS that meets TOLERANCE)."""
    frequency, response = _check(frequency, response)
    scale = 2 * math.pi * math.sqrt(frequency[0] * frequency[-1])
    s = 2j * math.pi * frequency / scale
    omega = 2 * math.pi * frequency / scale
    weight = 1 / np.abs(response)
    best = None
    for n in ([order] if order else ORDERS):
        poles = _starting_poles(omega, n)
        for _ in range(iterations):
            poles = _relocate(s, response, weight, poles)
        c, d, model = _residues(s, response, weight, poles)
        error = float(np.sqrt(np.mean(np.abs((model - response) / response) ** 2)))
        if not np.isfinite(error):
            continue
        a_matrix, b = _state(poles)
        zeros = _zeros(poles, c, d)
        closed = np.linalg.eigvals(a_matrix - np.outer(b, c) / (1 + d))
        gain = float((d + c @ np.linalg.solve(-a_matrix, b)).real)
        candidate = Fit(poles * scale, zeros * scale, closed * scale, gain, error)
        if best is None or error < best.error:
            best = candidate
        if error < TOLERANCE:
            break
    if best is None:
        raise ValueError("no fit converged")
    return best


def _doublets(poles, zeros):
    """Leave out pole-zero pairs closer than DOUBLET of the pole's magnitude, nearest first."""
    poles, zeros = list(poles), list(zeros)
    while poles and zeros:
        distance, i, j = min((abs(p - z) / abs(p), i, j) for i, p in enumerate(poles) for j, z in enumerate(zeros))
        if distance >= DOUBLET:
            break
        poles.pop(i)
        zeros.pop(j)
    return np.array(poles, dtype=complex), np.array(zeros, dtype=complex)


def outside_doublets(result):
    """Poles and zeros of a fit less its doublets, each sorted by magnitude."""
    poles, zeros = _doublets(result.poles, result.zeros)
    return poles[np.argsort(np.abs(poles))], zeros[np.argsort(np.abs(zeros))]


def _shift(zero, others):
    """Distance from a zero to the nearest of another run's zeros, against its magnitude."""
    return min(abs(zero - other) for other in others) / abs(zero) if len(others) else math.inf


@dataclass
class Naming:
    z1: complex  # rad/s, the first zero that follows Rz
    z1_shift: float  # its shift with Rz's body halved
    load: complex  # rad/s, the first zero that follows the CDAC switch, nan if none
    load_shift: float


def name_zeros(nominal, rz_run, load_run, band):
    """Names the nominal zeros (rad/s) below band by the run that moves them.

    The compensation's zero follows Rz: it shifts by MOVE or more with Rz and DOMINANCE times as far
    as with the load. The load's zero shifts by MOVE or more with the load and further than with Rz,
    since the compensation branch also loads the output. No zero that follows Rz is an error."""
    z1 = load = None
    for zero in sorted((z for z in nominal if z.imag >= 0 and abs(z) <= band), key=abs):
        by_rz, by_load = _shift(zero, rz_run), _shift(zero, load_run)
        if z1 is None and by_rz >= MOVE and by_rz >= DOMINANCE * by_load:
            z1 = (zero, by_rz)
        elif load is None and by_load >= MOVE and by_load > by_rz:
            load = (zero, by_load)
    if z1 is None:
        raise ValueError("no zero in the band follows Rz")
    load = load or (complex(math.nan, math.nan), math.nan)
    return Naming(z1[0], z1[1], load[0], load[1])


def placement(frequency, response, order=None):
    """A0, GB = A0 |p1|, the first non-dominant pole p2 and the first zero z1, each against GB."""
    result = fit(frequency, response, order)
    poles, zeros = _doublets(result.poles, result.zeros)
    poles = poles[np.argsort(np.abs(poles))]
    zeros = zeros[np.argsort(np.abs(zeros))]
    if len(poles) < 2:
        raise ValueError("the fit has fewer than two poles outside doublets")
    if not len(zeros):
        raise ValueError("the fit has no zero outside doublets")
    a0 = abs(result.gain)
    p1 = abs(poles[0])
    if abs(poles[1]) < 10 * p1:
        raise ValueError(f"no dominant pole: |p1| {p1:.4g} and |p2| {abs(poles[1]):.4g} rad/s")
    gb = a0 * p1
    p2 = poles[1]
    q = abs(p2) / (-2 * p2.real) if p2.imag else 0.5
    z1 = zeros[0]

    # the closed loop's least damped pair below 10 GB sets the ring; a pair sitting on a zero of
    # the loop has almost no residue and is left out
    ring = [
        p for p in result.closed
        if p.imag > 0 and abs(p) < 10 * gb and not any(abs(p - z) < DOUBLET * abs(p) for z in result.zeros)
    ]
    ring = min(ring, key=lambda p: -p.real / abs(p)) if ring else None
    return Placement(
        a0_db=20 * math.log10(a0),
        gb_hz=gb / (2 * math.pi),
        p1_hz=p1 / (2 * math.pi),
        p2_hz=abs(p2) / (2 * math.pi),
        p2_q=q,
        z1_hz=abs(z1) / (2 * math.pi),
        z1_rhp=bool(z1.real > 0),
        p2_gb=abs(p2) / gb,
        z1_gb=abs(z1) / gb,
        ring_half_ns=math.pi / ring.imag * 1e9 if ring is not None else math.nan,
        ring_zeta=-ring.real / abs(ring) if ring is not None else math.nan,
        order=len(result.poles),
        error=result.error,
    )


def named_placement(nominal, rz_run, load_run):
    """placement() of the nominal sweep, with z1 the zero that follows Rz (rz_run: Rz's body
    halved) and the load's zero the one that follows the CDAC switch (load_run: twice as wide).
    Each argument is (frequency, response)."""
    for name, run in (("Rz", rz_run), ("load", load_run)):
        if len(run[1]) == len(nominal[1]) and np.array_equal(run[1], nominal[1]):
            raise ValueError(f"the {name} run gave the nominal response: it changed nothing")
    if len(rz_run[1]) == len(load_run[1]) and np.array_equal(rz_run[1], load_run[1]):
        raise ValueError("the Rz and load runs gave one response: a run's operating point failed")
    # neither Rz nor the switch carries DC current: another gain at the lowest frequency is another
    # operating point
    for name, run in (("Rz", rz_run), ("load", load_run)):
        if abs(abs(run[1][0]) / abs(nominal[1][0]) - 1) > 0.01:
            raise ValueError(f"the {name} run's gain at {run[0][0]:g} Hz is not the nominal one")
    result = placement(*nominal)
    band = 2 * math.pi * BAND * nominal[0][-1]
    zeros = [outside_doublets(fit(*run))[1] for run in (nominal, rz_run, load_run)]
    return result, name_zeros(*zeros, band)


def main(argv=None):
    parser = argparse.ArgumentParser(description="p2 and z1 against GB from the open-loop AC sweeps")
    parser.add_argument("sweeps", nargs="*", help="nominal, Rz's body halved and CDAC switch doubled "
                        "(default ota_ol.txt, ota_rz.txt, ota_load.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    names = ("ota_ol.txt", "ota_rz.txt", "ota_load.txt")
    paths = args.sweeps or [os.path.join(folder, name) for name in names]
    if len(paths) != 3:
        print("poles: three sweeps are needed: nominal, Rz's body halved, CDAC switch doubled",
              file=sys.stderr)
        return 1
    try:
        result, named = named_placement(*(read_sweep(path) for path in paths))
    except ValueError as error:
        print(f"poles: {error}", file=sys.stderr)
        if "follows Rz" in str(error):
            print("z1_gb = 0")
        return 1
    gb = 2 * math.pi * result.gb_hz
    # z1 is the zero that follows Rz, z_load the one that follows the CDAC switch; *_rhp = 1 marks a
    # right-half-plane zero, *_shift the share by which the run moved it
    figures = [
        ("fit_a0_db", result.a0_db),
        ("gb_mhz", result.gb_hz / 1e6),
        ("p1_khz", result.p1_hz / 1e3),
        ("p2_mhz", result.p2_hz / 1e6),
        ("p2_q", result.p2_q),
        ("z_first_gb", result.z1_gb),
        ("z1_mhz", abs(named.z1) / (2 * math.pi) / 1e6),
        ("z1_rhp", int(named.z1.real > 0)),
        ("z1_shift", named.z1_shift),
        ("ring_half_ns", result.ring_half_ns),
        ("ring_zeta", result.ring_zeta),
        ("fit_order", result.order),
        ("fit_err", result.error),
        ("p2_gb", result.p2_gb),
        ("z1_gb", abs(named.z1) / gb),
    ]
    if math.isfinite(named.load_shift):
        figures += [("z_load_gb", abs(named.load) / gb), ("z_load_rhp", int(named.load.real > 0)),
                    ("z_load_shift", named.load_shift)]
    else:
        print("poles: no zero in the band follows the CDAC switch", file=sys.stderr)
    for name, value in figures:
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
