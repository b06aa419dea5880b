from pathlib import Path

import numpy as np

from .sweep import COLUMNS, TABLE_DIR, table_name


class Table:
    """One swept table; columns as in sizing.sweep.COLUMNS."""

    def __init__(self, path, data):
        self.path = Path(path)
        self.data = data
        self.col = {name: data[:, i] for i, name in enumerate(COLUMNS)}

    def _on_gmid(self, column, gm_id):
        """Interpolate one column at a given gm/ID over the strong-side branch of the sweep."""
        g = self.col["gm_id_per_v"]
        peak = int(np.argmax(g))
        g_br = g[peak:][::-1]            # rising gm/ID along this branch
        col = self.col[column][peak:][::-1]
        if not (g_br[0] <= gm_id <= g_br[-1]):
            raise ValueError(f"gm/ID {gm_id} outside {g_br[0]:.3g}..{g_br[-1]:.3g} in {self.path.name}")
        return float(np.interp(gm_id, g_br, col))

    def id_w(self, gm_id):
        """Current density ID/W in A/um at this gm/ID."""
        return self._on_gmid("id_w_a_per_um", gm_id)

    def ft(self, gm_id):
        """Transit frequency gm/(2 pi Cgg) in Hz at this gm/ID."""
        return self._on_gmid("ft_hz", gm_id)

    def gm_gds(self, gm_id):
        """Intrinsic gain gm/gds at this gm/ID."""
        return self._on_gmid("gm_gds", gm_id)  # column and method share the name

    def vgs(self, gm_id):
        """|VGS| in V at this gm/ID."""
        return self._on_gmid("vgs_v", gm_id)

    def at_vgs(self, column, vgs):
        """Any column at a given |VGS| (for mirrors that share a gate voltage)."""
        v = self.col["vgs_v"]
        if not (v[0] <= vgs <= v[-1]):
            raise ValueError(f"VGS {vgs} outside {v[0]:.3g}..{v[-1]:.3g} in {self.path.name}")
        return float(np.interp(vgs, v, self.col[column]))


def load_table(path):
    """Read one table; FileNotFoundError if missing, ValueError naming the file if garbled."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"gm/ID table not found: {path}")
    lines = path.read_text().splitlines()
    body = [ln for ln in lines if ln.strip() and not ln.startswith("#")]
    if not body or body[0].strip() != ",".join(COLUMNS):
        raise ValueError(f"{path}: header is not {','.join(COLUMNS)}")
    rows = []
    for n, ln in enumerate(body[1:], start=2):
        parts = ln.split(",")
        if len(parts) != len(COLUMNS):
            raise ValueError(f"{path}: row {n} has {len(parts)} fields, expected {len(COLUMNS)}")
        try:
            vals = [float(p) for p in parts]
        except ValueError as exc:
            raise ValueError(f"{path}: row {n} is not numeric ({exc})") from None
        if not all(np.isfinite(vals)):
            raise ValueError(f"{path}: row {n} holds a non-finite value")
        rows.append(vals)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than 2 data rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: VGS column is not strictly rising")
    if np.any(data[:, 1:5] <= 0):
        raise ValueError(f"{path}: non-positive ID/W, gm/ID, fT or gm/gds")
    return Table(path, data)


def table(device, l_um, corner="tt", temp_c=27, table_dir=TABLE_DIR):
    """Load the table of one device, L, corner and temperature from the table folder."""
    return load_table(Path(table_dir) / table_name(device, l_um, corner, temp_c))


def worst(values, higher_is_better=True):
    """Pick the worst of {label: value}; returns (label, value).

    Worst is the lowest value when higher is better (gain, fT), else the highest (offset, noise).
    """
    if not values:
        raise ValueError("worst() of nothing")
    items = list(values.items())
    pick = min if higher_is_better else max
    return pick(items, key=lambda kv: kv[1])


def worst_over(device, lengths_um, column, gm_id, corners=(("tt", 27),), higher_is_better=True,
               table_dir=TABLE_DIR):
    """Worst of one figure (id_w, ft, gm_gds) at a gm/ID over several L and corners."""
    vals = {}
    for l_um in lengths_um:
        for corner, temp in corners:
            t = table(device, l_um, corner, temp, table_dir)
            vals[(l_um, corner, temp)] = getattr(t, column)(gm_id)
    return worst(vals, higher_is_better)
