"""The model bench: loop and settle on transistors, the fit, and the model in Icarus on the same step."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from model import fit, settle

ROOT = Path(__file__).resolve().parent.parent
VCM = 1.9
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE)
KIT_CELLS = ["sg13g2_buf_1", "sg13g2_buf_2"]


class BenchError(Exception):
    pass


# DECK COPIES
def kit_cells(names):
    """The kit's transistor netlists of the buffers that the decks drive their mode inputs with."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    text = path.read_text()
    blocks = []
    for name in names:
        block = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
        if not block:
            raise BenchError(f"{path}: no subcircuit {name}")
        blocks.append(block.group(0))
    return "\n".join(blocks) + "\n"


def deck_copy(bench, header, netlist, folder, params, inserts):
    """benches/BENCH.sp with the corner's header and the extracted netlist ahead of the parents.

    The deck's own .param line is replaced by PARAMS (the header sets vdd and dvdd). INSERTS maps a
    pattern to lines that go after the first line matching it; each pattern must match."""
    source = ROOT / "benches" / f"{bench}.sp"
    lines = source.read_text().splitlines()
    title, body = lines[0], lines[1:]
    out = [title, f".include {header}", f".include {netlist}", f".include {folder / 'kit_cells.spice'}"]
    replaced = False
    pending = dict(inserts)
    for line in body:
        if line.startswith(".include ../ip/"):
            line = f".include {ROOT / 'ip' / line.split('/')[-1]}"
        elif line.startswith(".param ") and not replaced:
            line = ".param " + " ".join(params) if params else "*"
            replaced = True
        out.append(line)
        for pattern in list(pending):
            if re.match(pattern, line):
                out.extend(pending.pop(pattern))
    if not replaced or pending:
        raise BenchError(f"{source}: no .param line, or no line matching {', '.join(pending)}")
    path = folder / f"{bench}_model.sp"
    path.write_text("\n".join(out) + "\n")
    return path


def ngspice(deck, folder):
    """Run one deck, one thread; its figures as {name: [values]}. Any error raises BenchError."""
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited {result.returncode} (see {log})")
    for marker in ("Error", "error:", "Timestep too small", "timestep too small", "no such vector", "failed"):
        if marker in text:
            raise BenchError(f"{deck.name}: '{marker}' in {log}")
    figures = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


# TRANSISTOR RUNS
def run_transistors(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    for name, value in [("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)]:
        if not value or not Path(value).is_file():
            raise BenchError(f"${name} is not a file: {value!r}")
    (folder / "kit_cells.spice").write_text(kit_cells(KIT_CELLS))

    wrdata = ["set wr_singlescale", "set wr_vecnames"]
    loop = deck_copy("loop", header, netlist, folder, [f"vcm={VCM}"],
                     {r"^let tl\b": wrdata + ["wrdata loop_t.txt real(tl) imag(tl)"]})
    settle_deck = deck_copy("settle", header, netlist, folder, [],
                            {r"^save\b": ["save v(xdut.hold)"],
                             r"^tran\b": wrdata + ["wrdata settle_out.txt v(out) v(trk) v(cdac) v(xdut.hold)"]})
    return ngspice(loop, folder), ngspice(settle_deck, folder)


def figure(figures, name, count):
    values = figures.get(name, [])
    if len(values) != count or not all(math.isfinite(v) for v in values):
        raise BenchError(f"expected {count} finite values of {name}, got {values}")
    return values


# FIT
def fit_corner(folder, loop_figures, settle_figures):
    values = dict(fit.DESIGN)
    loop = fit.fit_loop(*fit.poles.read_sweep(folder / "loop_t.txt"))
    values.update({name: loop[name] for name in ("a0", "gb", "p2", "z1")})
    edges = figure(settle_figures, "th", 2)
    values.update(fit.fit_step(folder / "settle_out.txt", edges, figure(settle_figures, "vfin", 2),
                               figure(settle_figures, "sr_vus", 2), values["cload"]))
    values["vos"] = fit.offset(folder / "settle_out.txt", edges, figure(settle_figures, "vfin", 2), values["a0"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    fit.write_params(folder / "params.txt", values, f"fitted at {corner} from loop and settle on transistors")
    return values, loop, edges


# MODEL RUN
class Model:
    """The settle step on the model, compiled once; each run reads the parameter file anew."""

    def __init__(self, folder, edges, vdd):
        self.folder, self.edges, self.vdd = folder, edges, vdd
        self.params = folder / "params.txt"
        self.program = folder / "tb_settle.vvp"
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(self.program), f'-DPARAM_FILE="{self.params}"',
                                   str(ROOT / "model" / "rh_tah.sv"), str(ROOT / "model" / "tb_settle.sv")],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog: {compiled.stderr.strip()}")

    def run(self, values, note):
        fit.write_params(self.params, values, note)
        waveform = self.folder / "model_out.txt"
        run = subprocess.run(["vvp", "-n", str(self.program), f"+th1={self.edges[0] * 1e9:.6f}",
                              f"+th2={self.edges[1] * 1e9:.6f}", f"+vdd={self.vdd}", f"+out={waveform}"],
                             capture_output=True, text=True, cwd=self.folder)
        if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
            raise BenchError(f"vvp: {(run.stdout + run.stderr).strip()[-500:]}")
        time_ns, out = settle.read_waveform(waveform)
        return time_ns * 1e-9, out


def fit_integrator(model, values, transistor_peak, note):
    """sr_int such that the model's first overshoot after the upward step is the transistors'.

    The overshoot grows with sr_int, so a bisection on its log finds it; the track phase's slope
    bounds the search. Returns the overshoot's error left (V)."""
    slope = values["sr_int"]

    def error(rate):
        trial = dict(values, sr_int=rate)
        time_s, out = model.run(trial, note)
        return settle.overshoot(time_s, out, model.edges[0], +1) - transistor_peak

    low, high = 0.3 * slope, 1.5 * slope
    error_low, error_high = error(low), error(high)
    if error_low > 0 or error_high < 0:
        values["sr_int"] = low if abs(error_low) < abs(error_high) else high
        return min(abs(error_low), abs(error_high))
    for _ in range(9):
        middle = math.sqrt(low * high)
        error_middle = error(middle)
        if error_middle > 0:
            high = middle
        else:
            low = middle
    values["sr_int"] = math.sqrt(low * high)
    return abs(error_middle)


def main():
    start = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    vdd = os.environ.get("SIGNOFF_VDD")
    try:
        if not vdd:
            raise BenchError("$SIGNOFF_VDD is not set")
        loop_figures, settle_figures = run_transistors(folder)
        values, loop, edges = fit_corner(folder, loop_figures, settle_figures)
        transistors = figure(settle_figures, "t_settle_ns", 2)
        time_s, out = settle.read_waveform(folder / "settle_out.txt")
        peak = settle.overshoot(time_s, out, edges[0], +1)
        note = f"fitted at {os.environ.get('SIGNOFF_CORNER', '?')} from loop and settle on transistors"
        engine = Model(folder, edges, float(vdd))
        overshoot_error = fit_integrator(engine, values, peak, note)
        time_s, out = engine.run(values, note)
        model = [settle.settle_time(time_s, out, edge)[0] * 1e9 for edge in edges]
        difference = settle.worst_difference(model, transistors)
    except (BenchError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = [
        ("dt_settle_ns", difference),
        ("t_settle_up_ns", model[0]),
        ("t_settle_dn_ns", model[1]),
        ("t_settle_tr_up_ns", transistors[0]),
        ("t_settle_tr_dn_ns", transistors[1]),
        ("a0_db", 20 * math.log10(values["a0"])),
        ("gb_mhz", values["gb"] / 1e6),
        ("p2_mhz", values["p2"] / 1e6),
        ("z1_mhz", values["z1"] / 1e6),
        ("p2_gb", values["p2"] / values["gb"]),
        ("fit_err", loop["error"]),
        ("sr_up_vus", values["sr_up"] / 1e6),
        ("sr_dn_vus", values["sr_dn"] / 1e6),
        ("sr_int_vus", values["sr_int"] / 1e6),
        ("cout_pf", values["cout"] * 1e12),
        ("overshoot_err_mv", overshoot_error * 1e3),
        ("ped_mv", values["ped"] * 1e3),
        ("vos_mv", values["vos"] * 1e3),
        ("lsb_mv", values["lsb"] * 1e3),
        ("cpu_s", child_cpu() + time.process_time()),
        ("wall_s", time.time() - start),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
