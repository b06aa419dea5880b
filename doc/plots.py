import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "robin_hold"
OUT = ROOT / "build" / "plots"
DOC = ROOT / "doc"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
NETLIST = "rh_ota and rh_trimdac extracted, the rest schematic"


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit("plots: no git commit to name the run by")
    return done.stdout.strip()


# The PNGs are generated files. The decks of the last signoff run of robin_hold.toml are run again in
# build/plots/ with lines that write their waveforms; the offsets are read from that run's logs.
def rerun(source, name, edit):
    if not (source / "run.sp").is_file():
        sys.exit(f"plots: {source}/run.sp is missing: run `make signoff` first")
    folder = OUT / name
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(source, folder, symlinks=True)
    deck = folder / "run.sp"
    text = deck.read_text()
    edited = edit(text)
    if edited == text:
        sys.exit(f"plots: the deck in {source} no longer has the line that the plot edits")
    deck.write_text(edited)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(RUN / "spice"), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=3600)
    if done.returncode != 0 or not (folder / "w.txt").is_file():
        sys.exit(f"plots: ngspice failed in {folder}: {done.stdout[-500:]}")
    return np.loadtxt(folder / "w.txt")


def save(fig, name):
    fig.tight_layout()
    fig.savefig(DOC / name, dpi=90)
    plt.close(fig)
    print(f"plots: doc/{name}")


# LOOP GAIN AT THE CORNERS
def loop_plot(tag):
    def edit(text):
        return text.replace("let gain_db = tmag[0]", "wrdata w.txt tmag tph\nlet gain_db = tmag[0]")

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(CORNERS, pool.map(lambda c: rerun(RUN / "spec" / "loop" / f"{c}_vcm_1.9", f"loop_{c}", edit), CORNERS)))
    fig, (a, b) = plt.subplots(2, 1, figsize=(5.5, 4.4), sharex=True)
    for corner, data in runs.items():
        a.semilogx(data[:, 0], data[:, 1], label=corner, lw=0.9)
        b.semilogx(data[:, 0], data[:, 3], lw=0.9)
    a.axhline(0, color="grey", lw=0.5)
    a.set_ylabel("|T| (dB)")
    a.legend(fontsize=7)
    b.axhline(-180, color="grey", lw=0.5)
    b.set_ylabel("phase of T (deg)")
    b.set_xlabel("frequency (Hz)")
    a.set_title(f"Loop gain in unity gain, CDAC on: loop bench, vcm 1.9 V,\n{NETLIST}, {tag}", fontsize=8)
    save(fig, "loop_corners.png")


# HOLD STEP AT THE CORNERS
def settle_plot(tag):
    def edit(text):
        return text.replace("let half = dvddv/2", "wrdata w.txt v(out) v(trk)\nlet half = dvddv/2", 1)

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(CORNERS, pool.map(lambda c: rerun(RUN / "spec" / "settle" / c, f"settle_{c}", edit), CORNERS)))
    fig, (a, b) = plt.subplots(2, 1, figsize=(5.5, 4.4), sharex=True)
    for corner, data in runs.items():
        t, out, trk = data[:, 0], data[:, 1], data[:, 3]
        level = trk.max() / 2
        falls = np.where((trk[:-1] > level) & (trk[1:] <= level))[0]
        if len(falls) == 0:
            sys.exit(f"plots: no hold edge in the settle run at {corner}")
        edge = t[falls[0]]
        final = np.interp(edge + 240e-9, t, out)
        window = (t >= edge - 5e-9) & (t <= edge + 120e-9)
        a.plot((t[window] - edge) * 1e9, out[window], label=corner, lw=0.9)
        b.plot((t[window] - edge) * 1e9, (out[window] - final) * 1e3, lw=0.9)
    a.set_ylabel("out (V)")
    a.legend(fontsize=7)
    for limit in (-0.5, 0.5):
        b.axhline(limit, color="grey", lw=0.5)
    b.axvline(55, color="grey", lw=0.5, ls="--")
    b.set_ylim(-3, 3)
    b.set_ylabel("out - final (mV)")
    b.set_xlabel("time after the hold edge (ns)")
    a.set_title(f"Hold step, CDAC reset to 1.4 V, 2.4 V held: settle bench,\n{NETLIST}, {tag}", fontsize=8)
    save(fig, "settle_corners.png")


# OFFSET BEFORE AND AFTER TRIM OVER THE MISMATCH SAMPLES
FIGURE = re.compile(r"^(offset_raw_signed_mv|offset_signed_mv)\s*=\s*(\S+)", re.M)


def offsets():
    found = {}
    for folder in sorted((RUN / "spec" / "tah").glob("tt_temp_*_sample_*")):
        match = re.fullmatch(r"tt_temp_(-?\d+)_sample_(\d+)", folder.name)
        log = folder / "run.log"
        if not match or not log.is_file():
            sys.exit(f"plots: no tah log in {folder}")
        values = dict(FIGURE.findall(log.read_text()))
        if len(values) != 2:
            sys.exit(f"plots: {log} lacks the signed offsets")
        temp = int(match.group(1))
        found.setdefault(temp, []).append((int(match.group(2)), float(values["offset_raw_signed_mv"]),
                                           float(values["offset_signed_mv"])))
    if sorted(found) != [-40, 27, 85] or any(len(v) != 16 for v in found.values()):
        sys.exit("plots: the mismatch run should hold 16 samples at -40, 27 and 85 C")
    return found


def offset_plot(tag):
    found = offsets()
    fig, ax = plt.subplots(figsize=(5.5, 3.4))
    for shift, temp in zip((-0.2, 0, 0.2), sorted(found)):
        rows = sorted(found[temp])
        sample = np.array([r[0] for r in rows]) + shift
        ax.plot(sample, [r[1] for r in rows], "o", mfc="none", ms=4, label=f"before trim, {temp} C")
        ax.plot(sample, [r[2] for r in rows], "x", ms=4, label=f"after trim, {temp} C")
    for limit in (-1.5, 1.5):
        ax.axhline(limit, color="grey", lw=0.5)
    ax.set_xlabel("mismatch sample")
    ax.set_ylabel("out - vin at vref (mV)")
    ax.legend(fontsize=6, ncol=3)
    ax.set_title(f"Offset before and after the power-up trim: tah bench, tt process,\n{NETLIST}, {tag}", fontsize=8)
    save(fig, "offset_samples.png")


# POWER-UP, TRIM AND CONVERSIONS
def tah_plot(tag):
    names = "out vin ready cal avdd t5 t4 t3 t2 t1 t0".split()

    def edit(text):
        text = re.sub(r"(?m)^save .*$", "save " + " ".join(f"v({n})" for n in names), text)
        return text.replace("let half = dvddv/2", "wrdata w.txt " + " ".join(f"v({n})" for n in names) + "\nlet half = dvddv/2", 1)

    data = rerun(RUN / "spec" / "tah" / "tt", "tah", edit)
    t = data[:, 0] * 1e6
    col = {name: data[:, 2 * i + 1] for i, name in enumerate(names)}
    code = sum((col[f"t{k}"] > 0.6) * 2 ** k for k in range(6))
    fig, (a, b) = plt.subplots(2, 1, figsize=(5.5, 4.2), sharex=True)
    for name in ("avdd", "out", "ready", "cal"):
        a.plot(t, col[name], label=name, lw=0.8 if name != "out" else 0.6)
    a.set_ylabel("V")
    a.legend(fontsize=7, loc="upper left")
    b.step(t, code, where="post")
    b.set_ylabel("trim code")
    b.set_xlabel("time (us)")
    a.set_title(f"Power-up, self-trim and conversions: tah bench, tt,\n{NETLIST}, {tag}", fontsize=8)
    save(fig, "tah_tt.png")


# SUPPLY REJECTION AT TT
def psrr_plot(tag):
    curves = {}
    for supply in ("avdd", "dvdd"):
        path = RUN / "spec" / "psrr" / "tt" / f"psrr_{supply}.txt"
        if not path.is_file():
            sys.exit(f"plots: {path} is missing: run `make signoff` first")
        data = np.loadtxt(path)
        curves[supply] = (data[:, 0], -data[:, 1])
    fig, ax = plt.subplots(figsize=(5.0, 3.0))
    frequency, rejection = curves["avdd"]
    ax.semilogx(frequency, rejection, label="avdd to out")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("rejection (dB)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    floor = curves["dvdd"][1].min()
    ax.set_title(f"Supply rejection in unity gain: psrr bench, tt, {tag},\n{NETLIST}; dvdd to out above {floor:.0f} dB", fontsize=7)
    save(fig, "psrr_tt.png")


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    label = f"commit {commit()}"
    offset_plot(label)
    loop_plot(label)
    settle_plot(label)
    tah_plot(label)
    psrr_plot(label)
