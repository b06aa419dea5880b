import os
import sys

import gdstk

# ---- LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
M1 = (8, 0)
M2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
M3 = (30, 0)
NWELL = (31, 0)
TGO = (44, 0)
VIA3 = (49, 0)
M4 = (50, 0)
VIA4 = (66, 0)
M5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2)}

GRID = 0.005

# cut size, space, space inside an array of more than 3 x 3 (V1.b1..V4.b1)
CUT_RULES = {VIA1: (0.19, 0.22, 0.29), VIA2: (0.19, 0.22, 0.29), VIA3: (0.19, 0.22, 0.29),
             VIA4: (0.19, 0.22, 0.29), TOPVIA1: (0.42, 0.42, 0.42)}

# ---- WIRING RESISTANCE (the kit's extraction figures)
SHEET_OHM = {M1: 0.110, M2: 0.088, M3: 0.088, M4: 0.088, M5: 0.088, TOPMETAL1: 0.018}
CUT_OHM = {CONT: 17.0, VIA1: 9.0, VIA2: 9.0, VIA3: 9.0, VIA4: 9.0, TOPVIA1: 2.2}


class Path:
    """Series resistance of a wire path, part by part."""

    def __init__(self):
        self.parts = []     # (what, Ohm)

    def strap(self, layer, length, width, what):
        if length < 0 or width <= 0:
            raise ValueError(f"{what}: strap {length} x {width} um")
        self.parts.append((what, SHEET_OHM[layer] * length / width))

    def tapped(self, layer, length, width, what):
        # current drawn off evenly along the strap and leaving at one end: a third of its resistance
        self.strap(layer, length / 3, width, what)

    def cuts(self, layer, count, what):
        if count < 1:
            raise ValueError(f"{what}: no cut")
        self.parts.append((what, CUT_OHM[layer] / count))

    def parallel(self, branch, share, what):
        if share <= 0:
            raise ValueError(f"{what}: share {share}")
        self.parts.append((what, branch.ohm() / share))

    def ohm(self):
        return sum(ohm for _, ohm in self.parts)

# ---- DAC SIZES
DAC_BITS = [1, 2, 4, 8, 16, 32]     # unit fingers per bit
DAC_HALF = 1                        # half-LSB unit
DAC_W = 0.4                         # unit finger width
DAC_L = 1.0                         # element length, the nb diode's
DAC_ELEMENTS = 10                   # series elements per unit
SWITCH_W = 0.5
SWITCH_L = 0.45
DAC_ORDER = ["dummy", 5, 3, 1, "half", 0, 2, 4, "dummy"]


def snap(value):
    return round(value / GRID) * GRID


# ---- KIT DEVICES
def pcell_name(kind, params):
    text = "_".join(f"{key}{params[key]}" for key in sorted(params))
    return f"{kind}_{text}".replace(".", "p").replace("u", "")


def write_pcells(requests, path):
    """Draws each requested kit PCell once, one at a time, into its own cell of a GDS."""
    import klayout.db as kdb
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path.append(kit)
    sys.path.append(os.path.join(kit, "pycell4klayout-api", "source", "python"))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pcells")
    for name, (kind, params) in sorted(requests.items()):
        variant = layout.create_cell(kind, "SG13_dev", params)
        if variant is None:
            raise RuntimeError(f"PCell {kind} {params} not drawn")
        flat = layout.create_cell(name)
        flat.copy_tree(variant)
        top.insert(kdb.CellInstArray(flat.cell_index(), kdb.Trans()))
    layout.write(path)


class Devices:
    """PCell variants read back from the kit's GDS, placed by name."""

    def __init__(self, library):
        self.cells = {cell.name: cell for cell in library.cells}

    def cell(self, name):
        if name not in self.cells:
            raise KeyError(f"no PCell variant {name}")
        return self.cells[name]


def nmos_params(w, l, ng):
    return ("nmosHV", {"w": f"{snap(w):.3f}u", "l": f"{l:.2f}u", "ng": str(ng)})


def pmos_params(w, l, ng):
    return ("pmosHV", {"w": f"{snap(w):.3f}u", "l": f"{l:.2f}u", "ng": str(ng)})


# ---- DRAWING HELPERS
class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.arrays = []    # (cut layer, box, count) of every cut array drawn

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def place(self, device, x, y):
        self.cell.add(gdstk.Reference(device, (snap(x), snap(y))))

    def label(self, layer, text, x0, y0, x1, y1):
        pin = PIN[layer]
        self.rect(pin, x0, y0, x1, y1)
        self.cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=pin[0], texttype=pin[1]))

    def cut_array(self, layer, x0, y0, x1, y1, enclosure=0.1):
        """As many cuts as fit in the box less its enclosure, centred; returns the count."""
        size, space, wide_space = CUT_RULES[layer]
        counts = []
        for space_used in (space, wide_space):
            counts = [max(0, int((length - 2 * enclosure - size) / (size + space_used) + 1e-6) + 1)
                      for length in (x1 - x0, y1 - y0)]
            if min(counts) <= 3:
                break
        pitch = size + space_used
        starts = [snap((a + b) / 2 - ((n - 1) * pitch + size) / 2)
                  for (a, b), n in zip(((x0, x1), (y0, y1)), counts)]
        for i in range(counts[0]):
            for j in range(counts[1]):
                cx, cy = starts[0] + i * pitch, starts[1] + j * pitch
                self.rect(layer, cx, cy, cx + size, cy + size)
        self.arrays.append((layer, (x0, y0, x1, y1), counts[0] * counts[1]))
        return counts[0] * counts[1]

    def via1(self, x, y):
        self.rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect(M1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.rect(M2, x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def via2(self, x, y):
        self.rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect(M2, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        self.rect(M3, x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def poly_contact(self, x, y):
        self.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.rect(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.rect(M1, x - 0.13, y - 0.18, x + 0.13, y + 0.18)

    def contacts(self, x0, y0, x1, y1, pitch=0.36):
        """A row or column of 0.16 um contacts centred in the box."""
        horizontal = (x1 - x0) >= (y1 - y0)
        length = (x1 - x0) if horizontal else (y1 - y0)
        count = max(1, int((length - 0.16) / pitch) + 1)
        start = ((x0 if horizontal else y0) + (length - (count - 1) * pitch) / 2)
        for i in range(count):
            c = start + i * pitch
            if horizontal:
                self.rect(CONT, c - 0.08, (y0 + y1) / 2 - 0.08, c + 0.08, (y0 + y1) / 2 + 0.08)
            else:
                self.rect(CONT, (x0 + x1) / 2 - 0.08, c - 0.08, (x0 + x1) / 2 + 0.08, c + 0.08)

    def ptap_ring(self, x0, y0, x1, y1, width=0.5):
        """Substrate guard ring: p+ active under metal 1, contacted all round."""
        for box in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                    (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
            self.rect(ACTIV, *box)
            self.rect(M1, *box)
        self.rect(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y0 + width + 0.03)
        self.rect(PSD, x0 - 0.03, y1 - width - 0.03, x1 + 0.03, y1 + 0.03)
        self.rect(PSD, x0 - 0.03, y0 - 0.03, x0 + width + 0.03, y1 + 0.03)
        self.rect(PSD, x1 - width - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        inset = width / 2
        self.contacts(x0 + 0.5, y0 + inset - 0.08, x1 - 0.5, y0 + inset + 0.08)
        self.contacts(x0 + 0.5, y1 - inset - 0.08, x1 - 0.5, y1 - inset + 0.08)
        self.contacts(x0 + inset - 0.08, y0 + 0.5, x0 + inset + 0.08, y1 - 0.5)
        self.contacts(x1 - inset - 0.08, y0 + 0.5, x1 - inset + 0.08, y1 - 0.5)


    def ntap_ring(self, x0, y0, x1, y1, width=0.5):
        """Well ties: n+ active in the well under metal 1, contacted all round."""
        for box in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                    (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
            self.rect(ACTIV, *box)
            self.rect(M1, *box)
        inset = width / 2
        self.contacts(x0 + 0.5, y0 + inset - 0.08, x1 - 0.5, y0 + inset + 0.08)
        self.contacts(x0 + 0.5, y1 - inset - 0.08, x1 - 0.5, y1 - inset + 0.08)
        self.contacts(x0 + inset - 0.08, y0 + 0.5, x0 + inset + 0.08, y1 - 0.5)
        self.contacts(x1 - inset - 0.08, y0 + 0.5, x1 - inset + 0.08, y1 - 0.5)


# ---- TRIM DAC
def nmos_pitch(l):
    return l + 0.38


def nmos_width(l, ng):
    return 0.3 + ng * nmos_pitch(l)


def dac_requests():
    requests = {}
    for nf in set(DAC_BITS + [DAC_HALF, 1]):
        kind, params = nmos_params(nf * DAC_W, DAC_L, nf)
        requests[pcell_name(kind, params)] = (kind, params)
    for ng in (1, 2):
        kind, params = nmos_params(ng * SWITCH_W, SWITCH_L, ng)
        requests[pcell_name(kind, params)] = (kind, params)
    return requests


def draw_trimdac(devices):
    d = Drawing("rh_trimdac")
    pitch = nmos_pitch(DAC_L)
    row_pitch = 1.1
    strap = 0.3
    line = 0.2
    segment_min = 3.0
    gap = 0.6

    # column groups, left to right
    groups = []
    x = 0.0
    for entry in DAC_ORDER:
        nf = 1 if entry in ("dummy", "half") else DAC_BITS[entry]
        width = nmos_width(DAC_L, nf)
        span = max(width, segment_min)
        origin = x + (span - width) / 2
        groups.append({"entry": entry, "nf": nf, "x": origin, "span": (x, x + span)})
        x += span + gap
    array_right = x - gap

    # unit array: row 1 on top, element XE1 next to the unit's top node
    y_row = [-(r * row_pitch) for r in range(DAC_ELEMENTS)]
    for g in groups:
        kind, params = nmos_params(g["nf"] * DAC_W, DAC_L, g["nf"])
        device = devices.cell(pcell_name(kind, params))
        for y in y_row:
            d.place(device, g["x"], y)

    # poly columns through every row down to the nb bar
    y_bottom = y_row[-1]
    y_vss = (y_bottom - 0.18 - strap, y_bottom - 0.18)
    y_nb = (y_vss[0] - 0.18 - 0.3, y_vss[0] - 0.18)
    # The dummy columns' gates go to vss under the bottom strap, not to nb: the LVS drops a
    # dummy only when all its terminals are one net.
    for g in groups:
        for i in range(g["nf"]):
            gx = g["x"] + 0.34 + i * pitch
            if g["entry"] == "dummy":
                d.rect(POLY, gx, y_vss[0] - 0.02, gx + DAC_L, y_row[0] + 0.58)
                d.rect(CONT, gx + DAC_L / 2 - 0.08, sum(y_vss) / 2 - 0.08,
                       gx + DAC_L / 2 + 0.08, sum(y_vss) / 2 + 0.08)
            else:
                d.rect(POLY, gx, y_nb[0], gx + DAC_L, y_row[0] + 0.58)
    nb_left = groups[1]["x"] + 0.34
    nb_right = groups[-2]["x"] + nmos_width(DAC_L, groups[-2]["nf"]) - 0.34
    d.rect(POLY, nb_left, y_nb[0], nb_right, y_nb[1])
    d.rect(M1, nb_left, y_nb[0], nb_right, y_nb[1])
    d.contacts(nb_left + 0.2, y_nb[0] + 0.07, nb_right - 0.2, y_nb[1] - 0.07)

    # ring and rails
    ring = (-1.6, y_nb[0] - 3.0, array_right + 1.6, None)

    # diffusion lines and straps: even diffusions (top node of the element) go up, odd ones down
    for g in groups:
        contact_x = [g["x"] + 0.15 + i * pitch for i in range(g["nf"] + 1)]
        left = contact_x[0] - line / 2
        right = contact_x[-1] + line / 2
        if g["entry"] == "dummy":
            if g is groups[0]:
                left = ring[0]
            else:
                right = ring[2]
        for r, y in enumerate(y_row):
            above = (y + 0.4 + 0.18, y + 0.4 + 0.18 + strap) if r == 0 else \
                (y_row[r - 1] - 0.18 - strap, y_row[r - 1] - 0.18)
            below = (y - 0.18 - strap, y - 0.18)
            for i, cx in enumerate(contact_x):
                if i % 2 == 0:
                    d.rect(M1, cx - line / 2, y, cx + line / 2, above[1])
                else:
                    d.rect(M1, cx - line / 2, below[0], cx + line / 2, y + 0.4)
            d.rect(M1, left, above[0], right, above[1])
        g["top"] = (y_row[0] + 0.4 + 0.18, y_row[0] + 0.4 + 0.18 + strap)
        g["contact_x"] = contact_x
    d.rect(M1, ring[0], y_vss[0], ring[2], y_vss[1])

    # switch row: [mr or avdd] gate [unit] gate [ml]; dummies at both ends, every node at vss
    switch_y = groups[0]["top"][1] + 0.6
    sw_pitch = nmos_pitch(SWITCH_L)
    bus_y = switch_y + SWITCH_W + 0.9
    bus_w = 0.5
    buses = {"mr": bus_y, "ml": bus_y + bus_w + 0.4, "avdd": bus_y + 2 * (bus_w + 0.4)}
    pad_y = buses["avdd"] + bus_w + 0.8
    kind, params = nmos_params(2 * SWITCH_W, SWITCH_L, 2)
    pair = devices.cell(pcell_name(kind, params))
    kind, params = nmos_params(SWITCH_W, SWITCH_L, 1)
    single = devices.cell(pcell_name(kind, params))
    gate_ports = []
    for g in groups:
        centre = (g["span"][0] + g["span"][1]) / 2
        if g["entry"] == "dummy":
            sx = g["contact_x"][0] - 0.15
            d.place(single, sx, switch_y)
            for cx in (sx + 0.15, sx + 0.15 + sw_pitch):
                d.rect(M1, cx - line / 2, g["top"][0], cx + line / 2, switch_y + SWITCH_W)
            d.rect(M1, sx + 0.15 - line / 2, g["top"][0], sx + 0.15 + sw_pitch + line / 2, g["top"][1])
            gx = sx + 0.34 + SWITCH_L / 2
            d.rect(POLY, gx - SWITCH_L / 2, switch_y + SWITCH_W, gx + SWITCH_L / 2, pad_y)
            d.poly_contact(gx, pad_y)
            gate_ports.append((gx, "vss"))
            continue
        sx = centre - nmos_width(SWITCH_L, 2) / 2
        d.place(pair, sx, switch_y)
        cx = [sx + 0.15 + i * sw_pitch for i in range(3)]
        if g["entry"] == "half":
            outer = ("avdd", "ml")
            gates = ("cal_hb", "cal_h")
        else:
            outer = ("mr", "ml")
            gates = (f"t{g['entry']}_h", f"t{g['entry']}_hb")
        for x_line, net in ((cx[0], outer[0]), (cx[2], outer[1])):
            d.rect(M1, x_line - line / 2, switch_y, x_line + line / 2, buses[net] + bus_w / 2 + 0.155)
            d.via1(x_line, buses[net] + bus_w / 2)
        unit_x = min(g["contact_x"], key=lambda c: abs(c - cx[1]))
        d.rect(M1, cx[1] - line / 2, g["top"][0], cx[1] + line / 2, switch_y + SWITCH_W)
        d.rect(M1, min(cx[1], unit_x) - line / 2, g["top"][0], max(cx[1], unit_x) + line / 2, g["top"][1])
        for k in range(2):
            gx = sx + 0.34 + SWITCH_L / 2 + k * sw_pitch
            d.rect(POLY, gx - SWITCH_L / 2, switch_y + SWITCH_W, gx + SWITCH_L / 2, pad_y)
            d.poly_contact(gx, pad_y)
            gate_ports.append((gx, gates[k]))

    ring = (ring[0], ring[1], ring[2], pad_y + 1.6)
    for net, y in buses.items():
        d.rect(M2, ring[0] - 1.0, y, ring[2] + 1.0, y + bus_w)
        d.label(M2, net, ring[2] + 0.2, y, ring[2] + 1.0, y + bus_w)
    for gx, net in gate_ports:
        if net == "vss":
            d.rect(M1, gx - 0.13, pad_y, gx + 0.13, ring[3])
            continue
        d.via1(gx, pad_y + 0.2)
        d.rect(M2, gx - 0.15, pad_y + 0.2, gx + 0.15, ring[3] + 1.0)
        d.label(M2, net, gx - 0.15, ring[3] + 0.2, gx + 0.15, ring[3] + 1.0)

    # nb out through the bottom of the ring, on metal 2
    nb_x = (groups[0]["x"] + groups[-1]["x"]) / 2
    d.via1(nb_x, (y_nb[0] + y_nb[1]) / 2)
    d.rect(M2, nb_x - 0.3, ring[1] - 1.0, nb_x + 0.3, (y_nb[0] + y_nb[1]) / 2)
    d.label(M2, "nb", nb_x - 0.3, ring[1] - 1.0, nb_x + 0.3, ring[1] - 0.2)

    # thick oxide over every device, substrate ring
    d.rect(TGO, groups[0]["x"] - 0.3, y_row[-1] - 0.55, groups[-1]["x"] + nmos_width(DAC_L, 1) + 0.3,
           switch_y + SWITCH_W + 0.55)
    d.ptap_ring(*ring)
    d.label(M1, "vss", ring[0], ring[1], ring[0] + 0.5, ring[1] + 0.5)
    return d.cell


# ---- OTA SIZES
# Finger width w and length l of every device of ip/rh_ota.sp, in um; capacitors as MIM sides.
# The compensation rows (cc, rz, scc) and the second stage (m6, sink, cascode) follow that file.
OTA = {
    "pair": {"w": 9.0, "l": 1.0, "fingers": 4},         # M1, M2 each
    "mirror": {"w": 13.0, "l": 0.6, "fingers": 4},      # M3, M4 each
    "m6": {"w": 13.0, "l": 0.6, "fingers": 32},
    "tail": {"w": 2.0, "l": 1.0, "fingers": 14},        # M5
    "sink": {"w": 2.0, "l": 1.0, "fingers": 56},        # M7
    "cascode": {"w": 14.0, "l": 0.45, "fingers": 8},    # M7c
    "mnc1": {"w": 2.0, "l": 1.0},
    "mpc": {"w": 4.0, "l": 1.0},                        # Mpc1, Mpc2
    "mnc2": {"w": 2.0, "l": 8.0},
    "scc": {"w": 10.0, "l": 0.45, "fingers": 16},
    "shd": {"w": 4.0, "l": 0.45},
    "sfbn": {"w": 4.0, "l": 0.45},
    "sfbp": {"w": 8.0, "l": 0.45},
    "scnn": {"w": 2.0, "l": 0.45},
    "scnp": {"w": 4.0, "l": 0.45},
    "seq": {"w": 2.0, "l": 0.45},
    "cc": {"w": 35.5, "l": 35.5},
    "cnc": {"w": 18.0, "l": 18.0},
    "rz": {"w": 2.0, "l": 1.05},
}
OTA_PORTS = ["avdd", "vss", "inp", "fb", "out", "vref", "nb", "cal_h", "cal_hb", "eq_hb", "ml", "mr"]
OTA_WIDE = {"avdd": 1.2, "vss": 1.2, "out": 2.0, "mr": 2.0}    # trunk widths; others 0.5
OTA_TRUNKS = ["mr", "ml", "inn", "inp", "tail", "s7", "fb", "vref", "nb", "nc", "pc",
              "cal_h", "cal_hb", "eq_hb", "avdd", "vss", "out"]
# The compensation path mr - Scc - cx - Rz - cz - Cc - out carries a few hundred Ohm in all, so
# its wiring is drawn wide with cut arrays and its resistance is summed in draw_ota.
COMP_TRACK = {"mr": 2.0, "cx": 2.0}     # Scc's source and drain tracks
COMP_PAD = 3.2                          # side of the via stack at Rz's cz end and of Cc's tab
RZ_OHM = 170.7                          # Rz at tt (rppd w=2u l=1.05u, kit model)
RON_SCC_OHM = 51.0                      # Scc at tt, sizing table row Scc
WIRING_SHARE = 0.05                     # most the wiring may add to Rz + Ron(Scc)

TRACK = 0.5
TRACK_PITCH = 0.9


def group(size, gates, diffs):
    assert len(diffs) == len(gates) + 1
    return {"w": size["w"], "l": size["l"], "gates": list(gates), "diffs": list(diffs)}


def alternate(count, source, drain, gate):
    """count fingers sharing drains in pairs, sources at both ends."""
    diffs = [source if i % 2 == 0 else drain for i in range(count + 1)]
    return [gate] * count, diffs


def merge(groups):
    """Joins neighbours of equal w and l into one PCell; their shared diffusion must agree."""
    segments = []
    for g in groups:
        last = segments[-1] if segments else None
        if last and last["w"] == g["w"] and last["l"] == g["l"]:
            if last["diffs"][-1] != g["diffs"][0]:
                raise ValueError(f"diffusion {last['diffs'][-1]} meets {g['diffs'][0]}")
            last["gates"] += g["gates"]
            last["diffs"] += g["diffs"][1:]
        else:
            segments.append({"w": g["w"], "l": g["l"], "gates": list(g["gates"]),
                             "diffs": list(g["diffs"])})
    return segments


def row_requests(kind, groups, requests):
    for seg in merge(groups):
        ng = len(seg["gates"])
        maker = nmos_params if kind == "n" else pmos_params
        k, params = maker(seg["w"] * ng, seg["l"], ng)
        requests[pcell_name(k, params)] = (k, params)


def unique(items):
    seen = []
    for item in items:
        if item not in seen:
            seen.append(item)
    return seen


def row_width(groups):
    segments = merge(groups)
    return sum(nmos_width(s["l"], len(s["gates"])) for s in segments) + 1.0 * (len(segments) - 1)


def draw_row(d, devices, kind, groups, x0, y0, taps, wide=None, path=None):
    """One row of PCells on a common base line: source and drain nets on metal-2 tracks below,
    gate nets on tracks above. Appends (net, y, x_left, width, x_right) to taps; returns the row's
    box. Nets in `wide` get a track of that width, 0.29 um strips and a column of via1 cuts at
    every diffusion; path[net] collects those diffusions as (x, cuts, strip length)."""
    wide = wide or {}
    segments = merge(groups)
    diff_nets = unique(n for s in segments for n in s["diffs"])
    gate_nets = unique(n for s in segments for n in s["gates"])
    diff_y = {}
    cursor = y0
    for n in diff_nets:
        width = wide.get(n, TRACK)
        diff_y[n] = cursor + width / 2
        cursor += width + TRACK_PITCH - TRACK
    base = cursor + 0.5
    top = base + max(s["w"] for s in segments)
    pad_y = top + 0.45
    gate_y = {n: pad_y + 0.7 + i * TRACK_PITCH for i, n in enumerate(gate_nets)}
    maker = nmos_params if kind == "n" else pmos_params
    used = {}
    x = x0
    for seg in segments:
        ng = len(seg["gates"])
        k, params = maker(seg["w"] * ng, seg["l"], ng)
        d.place(devices.cell(pcell_name(k, params)), x, base)
        pitch = nmos_pitch(seg["l"])
        for i, net in enumerate(seg["diffs"]):
            cx = x + 0.15 + i * pitch
            if net in wide:
                y_low, y_high = diff_y[net] - wide[net] / 2, diff_y[net] + wide[net] / 2
                d.rect(M1, cx - 0.145, y_low, cx + 0.145, base + 0.2)
                cuts = d.cut_array(VIA1, cx - 0.145, y_low, cx + 0.145, y_high, enclosure=0.05)
                if path is not None and net in path:
                    path[net].append((cx, cuts, base - diff_y[net]))
            else:
                d.rect(M1, cx - 0.08, diff_y[net] - 0.145, cx + 0.08, base + 0.2)
                d.via1(cx, diff_y[net])
            used.setdefault(("d", net), []).append(cx)
        for i, net in enumerate(seg["gates"]):
            gx = x + 0.34 + i * pitch + seg["l"] / 2
            d.rect(POLY, gx - seg["l"] / 2, base + seg["w"], gx + seg["l"] / 2, pad_y + 0.15)
            d.poly_contact(gx, pad_y)
            d.rect(M1, gx - 0.13, pad_y, gx + 0.13, gate_y[net])
            d.via1(gx, gate_y[net])
            used.setdefault(("g", net), []).append(gx)
        seg["x"] = x
        x += nmos_width(seg["l"], ng) + 1.0
    for (side, net), xs in used.items():
        y = diff_y[net] if side == "d" else gate_y[net]
        width = wide.get(net, TRACK) if side == "d" else TRACK
        taps.append((net, y, min(xs) - 0.3, width, max(xs)))
    right = x - 1.0
    return (x0, y0, right, max(gate_y.values()) + TRACK / 2), base, top, segments


def via_stack(d, x, y, bottom, top):
    """Vias from metal `bottom` up to metal `top` (1..5) at one point, with pads."""
    metals = {1: M1, 2: M2, 3: M3, 4: M4, 5: M5}
    cuts = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}
    for level in range(bottom, top):
        d.rect(cuts[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(bottom, top + 1):
        half = 0.145 if level == 1 else 0.19
        d.rect(metals[level], x - half, y - half, x + half, y + half)


def ota_groups():
    o = OTA
    # nb rows: the sink in four blocks with the tail between them, the reference finger Mnc1
    # at the end of the second row, a dummy at every end
    tail = o["tail"]["fingers"]
    sink = o["sink"]["fingers"] // 4
    tail_a = (tail // 2 + 1) // 2 * 2
    nb_rows = []
    for tail_count, last in ((tail_a, False), (tail - tail_a, True)):
        row = [group(o["sink"], ["vss"], ["vss", "vss"])]
        for device, count, drain in ((o["sink"], sink, "s7"), (o["tail"], tail_count, "tail"),
                                     (o["sink"], sink, "s7")):
            g, dd = alternate(count, "vss", drain, "nb")
            row.append(group(device, g, dd))
        if last:
            row += [group(o["mnc1"], ["nb"], ["vss", "pc"]), group(o["mnc1"], ["pc"], ["pc", "pc"])]
        else:
            row.append(group(o["sink"], ["vss"], ["vss", "vss"]))
        nb_rows.append(row)

    # input pair, common centroid A A B B B B A A, dummies at the tail
    half = o["pair"]["fingers"] // 2
    pair = [group(o["pair"], ["tail"], ["tail", "tail"])]
    for net, gate in (("mr", "inp"), ("ml", "inn"), ("ml", "inn"), ("mr", "inp")):
        g, dd = alternate(half, "tail", net, gate)
        pair.append(group(o["pair"], g, dd))
    pair.append(group(o["pair"], ["tail"], ["tail", "tail"]))

    # sink cascode
    g, dd = alternate(o["cascode"]["fingers"], "s7", "out", "nc")
    cascode = [group(o["cascode"], ["s7"], ["s7", "s7"]), group(o["cascode"], g, dd),
               group(o["cascode"], ["s7"], ["s7", "s7"])]

    nswitch = [group(o["sfbn"], ["cal_hb"], ["fb", "inn"]),
               group(o["scnn"], ["cal_h"], ["vref", "inn"]),
               group(o["mnc2"], ["nc"], ["nc", "vss"])]

    # mirror and second stage on one finger: drain pairs M6 | M3 M4 | M6 | M4 M3 | M6
    m3 = o["mirror"]["fingers"] // 2
    m6 = o["m6"]["fingers"] // 2
    outer = m6 // 4
    order = (["out"] * outer + ["ml"] * (m3 // 2) + ["mr"] * (m3 // 2) + ["out"] * (m6 - 2 * outer)
             + ["mr"] * (m3 - m3 // 2) + ["ml"] * (m3 - m3 // 2) + ["out"] * outer)
    gates, diffs = ["avdd"], ["avdd", "avdd"]
    for drain in order:
        gate = "mr" if drain == "out" else "ml"
        gates += [gate, gate]
        diffs += [drain, "avdd"]
    gates.append("avdd")
    diffs.append("avdd")
    mirror = [group(o["mirror"], gates, diffs)]

    g, dd = alternate(o["scc"]["fingers"], "cx", "mr", "cal_h")
    # Scc last but Shd, next to Rz beyond the well's edge; cx and mr then take the top tracks
    pswitch = [group(o["sfbp"], ["cal_h"], ["fb", "inn"]),
               group(o["scnp"], ["cal_hb"], ["vref", "inn"]),
               group(o["mpc"], ["pc", "pc"], ["pc", "avdd", "nc"]),
               group(o["seq"], ["eq_hb"], ["out", "mr"]),
               group(o["scc"], g, dd),
               group(o["shd"], ["cal_hb"], ["cx", "avdd"])]
    return {"n": nb_rows + [pair, cascode, nswitch], "p": [mirror, pswitch]}


def ota_requests():
    requests = {}
    rows = ota_groups()
    for kind in ("n", "p"):
        for groups in rows[kind]:
            row_requests(kind, groups, requests)
    for key in ("cc", "cnc"):
        params = {"w": f"{OTA[key]['w']:.2f}u", "l": f"{OTA[key]['l']:.2f}u"}
        requests[pcell_name("cmim", params)] = ("cmim", params)
    params = {"w": f"{OTA['rz']['w']:.2f}u", "l": f"{OTA['rz']['l']:.2f}u", "b": "0"}
    requests[pcell_name("rppd", params)] = ("rppd", params)
    return requests


def draw_mim(d, devices, key, x, y, top_net, bottom_net, links):
    """A cap_cmim with a tab on its bottom plate and one on its top plate, both on its left side
    and brought down to metal 4. Appends (net, x, y) of each metal-4 pad to links."""
    w, l = OTA[key]["w"], OTA[key]["l"]
    params = {"w": f"{w:.2f}u", "l": f"{l:.2f}u"}
    d.place(devices.cell(pcell_name("cmim", params)), x, y)
    # bottom plate: metal-5 tab on the left, vias down to metal 4
    d.rect(M5, x - 2.6, y - 0.6, x - 0.6, y + 1.4)
    bx, by = x - 1.6, y + 0.4
    via_stack(d, bx, by, 4, 5)
    links.append((bottom_net, bx, by))
    # top plate: top-metal-1 strip out past the left side onto a metal-5 island
    d.rect(TOPMETAL1, x - 3.4, y + l - 1.64 - 0.38, x + 2.0, y + l - 0.38)
    ix, iy = x - 2.6, y + l - 0.38 - 0.82
    d.rect(TOPVIA1, ix - 0.21, iy - 0.21, ix + 0.21, iy + 0.21)
    d.rect(M5, ix - 0.5, iy - 0.5, ix + 0.5, iy + 0.5)
    via_stack(d, ix, iy, 4, 5)
    links.append((top_net, ix, iy))


def scc_contacts(devices):
    """Contacts on each source or drain of Scc, counted in its PCell."""
    o = OTA["scc"]
    kind, params = pmos_params(o["w"] * o["fingers"], o["l"], o["fingers"])
    cell = devices.cell(pcell_name(kind, params))
    count = sum(1 for shape in cell.polygons if (shape.layer, shape.datatype) == CONT)
    return count // (o["fingers"] + 1)


def scc_side(path, net, diffusions, track_x, devices):
    """Scc's diffusions on one net, in parallel, then their track out to track_x."""
    o = OTA["scc"]
    cuts = {c for _, c, _ in diffusions}
    strip = max(length for _, _, length in diffusions)
    if len(diffusions) != o["fingers"] // 2 + (net == "cx") or len(cuts) != 1:
        raise ValueError(f"Scc's {net} side: {len(diffusions)} diffusions, cuts {sorted(cuts)}")
    branch = Path()
    branch.cuts(CONT, scc_contacts(devices), "contacts")
    branch.tapped(M1, o["w"], 0.16, "metal 1 along the finger")
    branch.strap(M1, strip, 0.29, "strip to the track")
    branch.cuts(VIA1, cuts.pop(), "via1 column")
    # inner diffusions carry two fingers each, the end ones one
    path.parallel(branch, o["fingers"] / 2, f"Scc {net} diffusions")
    xs = [x for x, _, _ in diffusions]
    path.tapped(M2, max(xs) - min(xs), COMP_TRACK[net], f"{net} track along Scc")
    path.strap(M2, abs(track_x - max(xs)), COMP_TRACK[net], f"{net} track beyond Scc")


def draw_ota(devices, path=None):
    d = Drawing("rh_ota")
    rows = ota_groups()
    taps = []
    links = []
    path = Path() if path is None else path

    # ---- NMOS rows, bottom up
    y = 0.0
    boxes = []
    for groups in rows["n"]:
        box, base, top, segments = draw_row(d, devices, "n", groups, 0.0, y, taps)
        d.rect(TGO, -0.3, base - 0.55, box[2] + 0.3, top + 0.55)
        boxes.append(box)
        y = box[3] + 1.0
    nright = max(b[2] for b in boxes)
    nring = (-2.0, -2.0, nright + 2.0, y + 1.0)

    # ---- PMOS rows in one well; the switch row ends where the mirror row does
    y = nring[3] + 4.0
    pboxes = []
    comp = {"mr": [], "cx": []}
    for groups in rows["p"]:
        x0 = pboxes[0][2] - row_width(groups) if pboxes else 0.0
        box, base, top, segments = draw_row(d, devices, "p", groups, x0, y, taps,
                                            wide=COMP_TRACK if pboxes else None,
                                            path=comp if pboxes else None)
        d.rect(TGO, x0 - 0.7, base - 0.7, box[2] + 0.7, top + 0.7)
        if pboxes:
            scc = next(s for s in segments if s["w"] == OTA["scc"]["w"] and s["l"] == OTA["scc"]["l"])
            scc_span = (scc["x"], scc["x"] + nmos_width(scc["l"], len(scc["gates"])))
        pboxes.append(box)
        y = box[3] + 1.0
    pright = max(b[2] for b in pboxes)
    pring = (-2.5, nring[3] + 2.0, pright + 2.5, y + 1.5)
    comp = {net: [t for t in items if scc_span[0] < t[0] < scc_span[1]] for net, items in comp.items()}

    # ---- rings: substrate round the NMOS rows, well ties round the PMOS rows
    d.ptap_ring(*nring)
    d.ntap_ring(*pring)
    taps.append(("vss", nring[1] + 0.25, nring[0] + 0.3, TRACK, None))
    taps.append(("avdd", pring[3] - 0.25, pring[0] + 0.3, TRACK, None))
    for x_via in (nring[0] + 0.3, nring[2] - 0.3):
        d.via1(x_via, nring[1] + 0.25)
    for x_via in (pring[0] + 0.3, pring[2] - 0.3):
        d.via1(x_via, pring[3] - 0.25)

    # ---- Rz just outside the well, its cx head on Scc's cx track
    rz = OTA["rz"]
    cx_track = next(t for t in taps if t[0] == "cx")
    rz_x = pring[2] + 3.0
    rz_y = cx_track[1] + cx_track[3] / 2 + 0.43
    params = {"w": f"{rz['w']:.2f}u", "l": f"{rz['l']:.2f}u", "b": "0"}
    d.place(devices.cell(pcell_name("rppd", params)), rz_x, rz_y)
    rz_mid = rz_x + rz["w"] / 2
    d.rect(M1, rz_x + 0.02, cx_track[1] - cx_track[3] / 2, rz_x + rz["w"] - 0.02, rz_y - 0.13)
    rz_cx_cuts = d.cut_array(VIA1, rz_x + 0.02, cx_track[1] - cx_track[3] / 2, rz_x + rz["w"] - 0.02,
                             cx_track[1] + cx_track[3] / 2, enclosure=0.05)
    stack = (rz_mid - COMP_PAD / 2, rz_y + rz["l"] + 0.13, rz_mid + COMP_PAD / 2,
             rz_y + rz["l"] + 0.13 + COMP_PAD)
    stack_cuts = {}
    for metal in (M1, M2, M3, M4, M5):
        d.rect(metal, *stack)
    for cut in (VIA1, VIA2, VIA3, VIA4):
        stack_cuts[cut] = d.cut_array(cut, *stack)
    stack_cuts[TOPVIA1] = d.cut_array(TOPVIA1, *stack, enclosure=0.42)

    # ---- trunks: one metal-3 column a net, right of the rows and Rz; first-stage nets nearest
    nets = [n for n in unique(OTA_TRUNKS + [t[0] for t in taps]) if n != "cx"]
    channel = max(nring[2], stack[2]) + 2.0
    trunk_x = {}
    x = channel
    for net in nets:
        width = OTA_WIDE.get(net, 0.5)
        trunk_x[net] = x + width / 2
        x += width + 0.6

    # ---- Cc right of the trunks, its top plate level with the stack; Cnc below it
    cap_x = x + 4.0
    cc_l = OTA["cc"]["l"]
    cc_y = min(pboxes[0][1], stack[1] - 1.0)
    cc_y = max(cc_y, stack[3] + 1.0 - cc_l)
    params = {"w": f"{OTA['cc']['w']:.2f}u", "l": f"{cc_l:.2f}u"}
    d.place(devices.cell(pcell_name("cmim", params)), cap_x, cc_y)
    d.rect(TOPMETAL1, stack[0], stack[1], cap_x + 2.0, stack[3])
    tab = (cap_x - 0.6 - COMP_PAD, cc_y - 0.6, cap_x - 0.6, cc_y - 0.6 + COMP_PAD)
    d.rect(M5, *tab)
    d.rect(M4, trunk_x["out"] - OTA_WIDE["out"] / 2, tab[1], tab[2], tab[3])
    tab_cuts = d.cut_array(VIA4, *tab)
    out_cuts = d.cut_array(VIA3, trunk_x["out"] - OTA_WIDE["out"] / 2, tab[1],
                           trunk_x["out"] + OTA_WIDE["out"] / 2, tab[3])
    draw_mim(d, devices, "cnc", cap_x, cc_y - OTA["cnc"]["l"] - 4.0, "nc", "vss", links)

    span = {net: [] for net in nets}
    mr_cuts = None
    for net, ty, tx, tw, tx_right in taps:
        if net == "cx":
            d.rect(M2, tx, ty - tw / 2, rz_x + rz["w"] + 0.2, ty + tw / 2)
            continue
        cx = trunk_x[net]
        if tw > TRACK:
            half = OTA_WIDE.get(net, 0.5) / 2
            d.rect(M2, tx, ty - tw / 2, cx + half, ty + tw / 2)
            cuts = d.cut_array(VIA2, cx - half, ty - tw / 2, cx + half, ty + tw / 2)
            span[net] += [ty - tw / 2 + 0.3, ty + tw / 2 - 0.3]
            if net == "mr" and tx < scc_span[1] and tx_right > scc_span[0]:
                mr_cuts = cuts
            continue
        d.rect(M2, tx, ty - tw / 2, cx + 0.3, ty + tw / 2)
        d.via2(cx, ty)
        span[net].append(ty)
    span["out"] += [tab[1] + 0.3, tab[3] - 0.3]
    for net, lx, ly in links:
        cx = trunk_x[net]
        d.rect(M4, cx - 0.19, ly - 0.19, lx + 0.19, ly + 0.19)
        d.rect(VIA3, cx - 0.095, ly - 0.095, cx + 0.095, ly + 0.095)
        d.rect(M3, cx - 0.19, ly - 0.19, cx + 0.19, ly + 0.19)
        span[net].append(ly)
    top = max(max(v) for v in span.values()) + 1.5
    for net in nets:
        width = OTA_WIDE.get(net, 0.5)
        cx = trunk_x[net]
        d.rect(M3, cx - width / 2, min(span[net]) - 0.3, cx + width / 2, top if net in OTA_PORTS
               else max(span[net]) + 0.3)
        if net in OTA_PORTS:
            d.label(M3, net, cx - width / 2, top - 1.0, cx + width / 2, top)

    d.rect(NWELL, pring[0] - 1.0, pring[1] - 1.0, pring[2] + 1.0, pring[3] + 1.0)

    # ---- COMPENSATION PATH: mr trunk to out trunk, less Scc's channel and Rz's body
    if mr_cuts is None:
        raise ValueError("Scc's mr track reaches no mr trunk")
    path.cuts(VIA2, mr_cuts, "mr trunk tap")
    scc_side(path, "mr", comp["mr"], trunk_x["mr"], devices)
    scc_side(path, "cx", comp["cx"], rz_mid, devices)
    path.cuts(VIA1, rz_cx_cuts, "via1 at Rz's cx head")
    path.strap(M1, rz_y - 0.28 - cx_track[1], rz["w"] - 0.04, "metal 1 to Rz's cx head")
    path.strap(M1, (stack[1] + stack[3]) / 2 - (rz_y + rz["l"] + 0.28), rz["w"] - 0.04,
               "metal 1 from Rz's cz head")
    for cut in (VIA1, VIA2, VIA3, VIA4, TOPVIA1):
        path.cuts(cut, stack_cuts[cut], f"stack at Rz's cz end, layer {cut[0]}")
    path.strap(TOPMETAL1, cap_x - rz_mid, stack[3] - stack[1], "top metal 1 to Cc")
    path.strap(M5, 0.6 + COMP_PAD / 2, COMP_PAD, "Cc's tab")
    path.cuts(VIA4, tab_cuts, "via4 in Cc's tab")
    path.strap(M4, (tab[0] + tab[2]) / 2 - trunk_x["out"], COMP_PAD, "metal 4 to the out trunk")
    path.cuts(VIA3, out_cuts, "out trunk tap")
    path.arrays = d.arrays
    return d.cell


def compensation_path(devices):
    """The drawn compensation path and the limit on its wiring, both in Ohm."""
    path = Path()
    draw_ota(devices, path)
    return path, WIRING_SHARE * (RZ_OHM + RON_SCC_OHM)


# ---- BUILD
def build(folder):
    os.makedirs(folder, exist_ok=True)
    requests = dac_requests()
    requests.update(ota_requests())
    pcell_path = os.path.join(folder, "rh_pcells.gds")
    write_pcells(requests, pcell_path)
    devices = Devices(gdstk.read_gds(pcell_path))

    for name, draw in (("rh_trimdac", draw_trimdac), ("rh_ota", draw_ota)):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = draw(devices)
        library.add(top, *top.dependencies(True))
        library.write_gds(os.path.join(folder, f"{name}.gds"))
        print(f"{name}: {os.path.join(folder, name + '.gds')}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
