"""The model bench: the blocks' runs on transistors at the corner, the fit, and the model in Icarus.

The parameters are fitted on the settle deck's first two conversions; the agreement is scored on two
further conversions, at other levels, that no parameter was fitted to."""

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


def deck_copy(bench, header, netlist, folder, params, inserts, replaces=None):
    """benches/BENCH.sp with the corner's header and the extracted netlist ahead of the parents.

    The deck's own .param line is replaced by PARAMS (the header sets vdd and dvdd). INSERTS maps a
    pattern to lines that go after the first line matching it; REPLACES maps a pattern to the line
    that takes the place of the one line matching it. Each pattern must match."""
    source = ROOT / "benches" / f"{bench}.sp"
    lines = source.read_text().splitlines()
    title, body = lines[0], lines[1:]
    out = [title, f".include {header}", f".include {netlist}", f".include {folder / 'kit_cells.spice'}"]
    replaced = False
    pending = dict(inserts)
    swaps = dict(replaces or {})
    swapped = {pattern: 0 for pattern in swaps}
    for line in body:
        for pattern, new in swaps.items():
            if re.match(pattern, line):
                line = new
                swapped[pattern] += 1
        if line.startswith(".include ../ip/"):
            line = f".include {ROOT / 'ip' / line.split('/')[-1]}"
        elif line.startswith(".param ") and not replaced:
            line = ".param " + " ".join(params) if params else "*"
            replaced = True
        out.append(line)
        for pattern in list(pending):
            if re.match(pattern, line):
                out.extend(pending.pop(pattern))
    unmatched = list(pending) + [pattern for pattern, count in swapped.items() if count != 1]
    if not replaced or unmatched:
        raise BenchError(f"{source}: no .param line, or no line matching {', '.join(unmatched)}")
    path = folder / f"{bench}_model.sp"
    path.write_text("\n".join(out) + "\n")
    return path


# SCORING CONVERSIONS
# Two more conversions in the settle deck's copy, 0.7 V steps at other levels, one each way: held
# 2.3 V with the CDAC reset to 1.6 V, then held 1.5 V with it reset to 2.2 V. Each follows the last
# by the deck's own 312.5 ns.
FITTED = 2
SCORED = 2
SETTLE_SCORING = {
    r"^Vtk trk_src ": "Vtk trk_src 0 PWL(0 0 2.0u 0 2.0002u {dvdd} 2.0625u {dvdd} 2.0627u 0 2.3125u 0 2.3127u {dvdd} "
                      "2.375u {dvdd} 2.3752u 0 2.625u 0 2.6252u {dvdd} 2.6875u {dvdd} 2.6877u 0 2.9375u 0 "
                      "2.9377u {dvdd} 3.0u {dvdd} 3.0002u 0)",
    r"^Vsig vin_src ": "Vsig vin_src 0 PWL(0 0 0.5u 2.4 2.3125u 2.4 2.3135u 1.4 2.625u 1.4 2.626u 2.3 2.9375u 2.3 "
                       "2.9385u 1.5)",
    r"^Vcon con ": "Vcon con 0 PWL(0 0 2.0666u 0 2.0669u {vdd} 2.3120u {vdd} 2.3123u 0 2.3791u 0 2.3794u {vdd} "
                   "2.6245u {vdd} 2.6248u 0 2.6916u 0 2.6919u {vdd} 2.9370u {vdd} 2.9373u 0 3.0041u 0 3.0044u {vdd})",
    r"^Vconb conb ": "Vconb conb 0 PWL(0 {vdd} 2.0666u {vdd} 2.0669u 0 2.3120u 0 2.3123u {vdd} 2.3791u {vdd} "
                     "2.3794u 0 2.6245u 0 2.6248u {vdd} 2.6916u {vdd} 2.6919u 0 2.9370u 0 2.9373u {vdd} 3.0041u "
                     "{vdd} 3.0044u 0)",
    r"^Vrs rs ": "Vrs rs 0 PWL(0 0 1.9u 0 1.9003u {vdd} 2.0640u {vdd} 2.0643u 0 2.3135u 0 2.3138u {vdd} 2.3766u "
                 "{vdd} 2.3769u 0 2.626u 0 2.6263u {vdd} 2.6891u {vdd} 2.6894u 0 2.9385u 0 2.9388u {vdd} "
                 "3.0016u {vdd} 3.0019u 0)",
    r"^Vrsb rsb ": "Vrsb rsb 0 PWL(0 {vdd} 1.9u {vdd} 1.9003u 0 2.0640u 0 2.0643u {vdd} 2.3135u {vdd} 2.3138u 0 "
                   "2.3766u 0 2.3769u {vdd} 2.626u {vdd} 2.6263u 0 2.6891u 0 2.6894u {vdd} 2.9385u {vdd} "
                   "2.9388u 0 3.0016u 0 3.0019u {vdd})",
    r"^Vrl vrst_src ": "Vrl vrst_src 0 PWL(0 0 0.5u 1.4 2.3125u 1.4 2.3135u 2.4 2.625u 2.4 2.626u 1.6 2.9375u 1.6 "
                       "2.9385u 2.2)",
    r"^tran 0\.2n 2\.64u$": "tran 0.2n 3.265u",
    r"^while k lt 3$": "while k lt 5",
    r"^  if k eq 1$": "  if k - 2*floor(k/2) eq 1",
}

# KLU in the settle and trim copies: the settle deck's figures at tt are the same to the printed digit
# in three quarters of the CPU time. It broke the loop deck's operating point at ss_cold.
KLU = ".option klu"

# The trim deck's offsets must agree at 3.0 and 3.5 us within this (uV), or its step is not read.
TRIM_SETTLED_UV = 10.0


# A homotopy step that fails ("Dynamic gmin stepping failed") and is followed by one that completes is
# no failure of the run; an operating point left to the transient fallback is one.
FAILURES = ("Error", "error:", "Timestep too small", "timestep too small", "no such vector",
            "Transient op started", "could not be simulated", "DC solution failed", "aborted")


def failure(text):
    """The first mark of a failed run in an ngspice log, or None."""
    for marker in FAILURES:
        if marker in text:
            return marker
    return None


def ngspice(deck, folder):
    """Run one deck, one thread; its figures as {name: [values]}. Any error raises BenchError."""
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited {result.returncode} (see {log})")
    marker = failure(text)
    if marker:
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
def run_transistors(folder, only=None):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    for name, value in [("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)]:
        if not value or not Path(value).is_file():
            raise BenchError(f"${name} is not a file: {value!r}")
    (folder / "kit_cells.spice").write_text(kit_cells(KIT_CELLS))

    wrdata = ["set wr_singlescale", "set wr_vecnames"]
    decks = {
        "loop": deck_copy("loop", header, netlist, folder, [f"vcm={VCM}"],
                          {r"^let tl\b": wrdata + ["wrdata loop_t.txt real(tl) imag(tl)"]}),
        "settle": deck_copy("settle", header, netlist, folder, [],
                            {r"^Vavdd avdd ": [KLU],
                             r"^save\b": ["save v(xdut.hold)"],
                             r"^tran\b": wrdata + ["wrdata settle_out.txt v(out) v(trk) v(cdac) v(xdut.hold)"]},
                            SETTLE_SCORING),
        # rh_cal's instant alone, 1 mV either side of the balance to 64 uV: seven transients, not
        # fifteen. vth_cmp is written to the parameter file and no scored figure depends on it. The
        # span must also hold the first edge's threshold, whose bracket the deck checks all the same
        # (0.5 mV did not at ss_hot).
        "cmp": deck_copy("cmp", header, netlist, folder, ["first=0", "span=1m", "resolution=64u"], {}),
        "trim": deck_copy("trim", header, netlist, folder, [], {r"^Vavdd avdd ": [KLU]}),
        "gate": deck_copy("gate", header, netlist, folder, [], {}),
        "wake": deck_copy("wake", header, netlist, folder, [], {}),
    }
    if only:
        decks = {name: deck for name, deck in decks.items() if name in only}
    figures, cpu = {}, {}
    for name, deck in decks.items():
        before = child_cpu()
        figures[name] = ngspice(deck, folder)
        cpu[name] = child_cpu() - before
    return figures, cpu


def figure(figures, name, count):
    values = figures.get(name, [])
    if len(values) != count or not all(math.isfinite(v) for v in values):
        raise BenchError(f"expected {count} finite values of {name}, got {values}")
    return values


# FIT
def block_params(cmp_figures, trim_figures, gate_figures):
    """lsb from the trim deck, the signed comparator threshold and its read time from the cmp deck,
    ron and chold from the gate deck, in SI units. A figure that is missing, not finite or out of its
    range, or a trim deck whose offsets have not settled, raises BenchError."""
    settle_uv = figure(trim_figures, "trim_settle_uv", 1)[0]
    if settle_uv > TRIM_SETTLED_UV:
        raise BenchError(f"the trim deck's offsets moved {settle_uv:.3g} uV from 3.0 to 3.5 us "
                         f"(at most {TRIM_SETTLED_UV:g})")
    values = {
        "lsb": figure(trim_figures, "trim_step_mv", 1)[0] * 1e-3,
        "vth_cmp": figure(cmp_figures, "cmp_vth_mv", 1)[0] * 1e-3,
        "t_bit": figure(cmp_figures, "cmp_tread_ns", 1)[0] * 1e-9,
        "ron": figure(gate_figures, "ron_kohm", 1)[0] * 1e3,
        "chold": figure(gate_figures, "chold_pf", 1)[0] * 1e-12,
    }
    ranges = {"lsb": (0.1e-3, 5e-3), "vth_cmp": (-2e-3, 2e-3), "t_bit": (1e-9, 1e-6),
              "ron": (100, 100e3), "chold": (0.5e-12, 10e-12)}
    for name, (low, high) in ranges.items():
        if not low < values[name] < high:
            raise BenchError(f"{name} = {values[name]:.4g} is outside {low:g} .. {high:g}")
    return values


def wake_time(wake_figures):
    """bias_ok's rise after pd falls (s), from the wake deck; missing or outside 1 ns .. 100 us raises."""
    t_wake = figure(wake_figures, "t_wake_us", 1)[0] * 1e-6
    if not 1e-9 < t_wake < 100e-6:
        raise BenchError(f"t_wake = {t_wake:.4g} s is outside 1e-09 .. 0.0001")
    return t_wake


def fit_corner(folder, figures, t_wake):
    values = dict(fit.DESIGN, t_wake=t_wake)
    values.update(block_params(figures["cmp"], figures["trim"], figures["gate"]))
    loop = fit.fit_loop(*fit.poles.read_sweep(folder / "loop_t.txt"))
    values.update({name: loop[name] for name in ("a0", "gb", "p2", "z1")})
    count = FITTED + SCORED
    edges = figure(figures["settle"], "th", count)
    finals = figure(figures["settle"], "vfin", count)
    slews = figure(figures["settle"], "sr_vus", count)
    values.update(fit.fit_step(folder / "settle_out.txt", edges[:FITTED], finals[:FITTED], slews[:FITTED],
                               values["cload"]))
    values["vos"] = fit.offset(folder / "settle_out.txt", edges[:FITTED], finals[:FITTED], values["a0"])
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

    def run(self, values, note, count):
        """The first COUNT conversions on the model."""
        fit.write_params(self.params, values, note)
        waveform = self.folder / "model_out.txt"
        edges = [f"+th{k + 1}={edge * 1e9:.6f}" for k, edge in enumerate(self.edges[:count])]
        run = subprocess.run(["vvp", "-n", str(self.program), f"+count={count}", *edges, f"+vdd={self.vdd}",
                              f"+out={waveform}"],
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
        time_s, out = model.run(trial, note, 1)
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


def main_loop():
    """The loop deck and the fit of its in-loop response alone: the model's poles, without the settle,
    cmp, trim and gate runs that the whole bench adds."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        run_transistors(folder, only={"loop"})
        loop = fit.fit_loop(*fit.poles.read_sweep(folder / "loop_t.txt"))
    except (BenchError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in [("a0_db", 20 * math.log10(loop["a0"])), ("gb_mhz", loop["gb"] / 1e6),
                        ("p2_mhz", loop["p2"] / 1e6), ("p2_gb", loop["p2"] / loop["gb"]),
                        ("fit_err", loop["error"])]:
        print(f"{name} = {value:.6g}")
    return 0


def main():
    start = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    vdd = os.environ.get("SIGNOFF_VDD")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    note = (f"generated by the model bench (python3 -m model.bench) at {corner} from loop, settle, cmp, "
            "trim, gate and wake on transistors")
    try:
        if not vdd:
            raise BenchError("$SIGNOFF_VDD is not set")
        figures, deck_cpu = run_transistors(folder)
        values, loop, edges = fit_corner(folder, figures, wake_time(figures["wake"]))
        transistors = figure(figures["settle"], "t_settle_ns", FITTED + SCORED)
        time_s, out = settle.read_waveform(folder / "settle_out.txt")
        peak = settle.overshoot(time_s, out, edges[0], +1)
        engine = Model(folder, edges, float(vdd))
        overshoot_error = fit_integrator(engine, values, peak, note)
        time_s, out = engine.run(values, note, FITTED + SCORED)
        model = [settle.settle_time(time_s, out, edge)[0] * 1e9 for edge in edges]
        fitted = settle.worst_difference(model[:FITTED], transistors[:FITTED])
        scored = settle.worst_difference(model[FITTED:], transistors[FITTED:])
    except (BenchError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    results = [
        ("dt_settle_ns", scored),
        ("dt_fitted_ns", fitted),
        ("t_settle_up_ns", model[0]),
        ("t_settle_dn_ns", model[1]),
        ("t_settle_tr_up_ns", transistors[0]),
        ("t_settle_tr_dn_ns", transistors[1]),
        ("t_score_up_ns", model[2]),
        ("t_score_dn_ns", model[3]),
        ("t_score_tr_up_ns", transistors[2]),
        ("t_score_tr_dn_ns", transistors[3]),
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
        ("vth_cmp_mv", values["vth_cmp"] * 1e3),
        ("t_bit_ns", values["t_bit"] * 1e9),
        ("ron_kohm", values["ron"] / 1e3),
        ("chold_pf", values["chold"] * 1e12),
        ("t_wake_us", values["t_wake"] * 1e6),
    ]
    results += [(f"cpu_{name}_s", seconds) for name, seconds in deck_cpu.items()]
    results += [("cpu_s", child_cpu() + time.process_time()), ("wall_s", time.time() - start)]
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main_loop() if sys.argv[1:] == ["--loop"] else main())
