import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "robin_hold"
OUT = ROOT / "build" / "plots"
DOC = ROOT / "doc"


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit("plots: no git commit to name the run by")
    return done.stdout.strip()


# The PNGs are generated files: this script reruns the decks of the last signoff run (loop at tt,
# vcm 1.9 V, and tah at tt) with lines that write the waveforms, in build/plots/.
def rerun(source, name, edit):
    if not (source / "run.sp").is_file():
        sys.exit(f"plots: {source}/run.sp is missing: run `make signoff` first")
    folder = OUT / name
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(source, folder, symlinks=True)
    deck = folder / "run.sp"
    deck.write_text(edit(deck.read_text()))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(RUN / "spice"), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=3600)
    if done.returncode != 0 or not (folder / "w.txt").is_file():
        sys.exit(f"plots: ngspice failed in {folder}: {done.stdout[-500:]}")
    return folder


def loop_plot():
    def edit(text):
        return text.replace("let gain_db = tmag[0]", "wrdata w.txt tmag tph\nlet gain_db = tmag[0]")

    data = np.loadtxt(rerun(RUN / "spec" / "loop" / "tt_vcm_1.9", "loop", edit) / "w.txt")
    f, mag, ph = data[:, 0], data[:, 1], data[:, 3]
    fig, (a, b) = plt.subplots(2, 1, figsize=(5.5, 4.2), sharex=True)
    a.semilogx(f, mag)
    a.axhline(0, color="grey", lw=0.5)
    a.set_ylabel("|T| (dB)")
    b.semilogx(f, ph)
    b.axhline(-180, color="grey", lw=0.5)
    b.set_ylabel("phase of T (deg)")
    b.set_xlabel("frequency (Hz)")
    a.set_title(f"Loop gain, unity gain, CDAC on: loop bench, tt, vcm 1.9 V,\n"
                f"rh_ota and rh_trimdac extracted, commit {commit()}", fontsize=8)
    fig.tight_layout()
    fig.savefig(DOC / "loop_tt.png", dpi=90)


def tah_plot():
    def edit(text):
        text = re.sub(r"(?m)^save .*$", "save v(out) v(vin) v(ready) v(cal) v(avdd) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)", text)
        return text.replace("let half = dvddv/2", "wrdata w.txt v(out) v(vin) v(ready) v(cal) v(avdd) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)\nlet half = dvddv/2", 1)

    data = np.loadtxt(rerun(RUN / "spec" / "tah" / "tt", "tah", edit) / "w.txt")
    t = data[:, 0] * 1e6
    col = {name: data[:, 2 * i + 1] for i, name in enumerate("out vin ready cal avdd t5 t4 t3 t2 t1 t0".split())}
    code = sum((col[f"t{k}"] > 0.6) * 2 ** k for k in range(6))
    fig, (a, b) = plt.subplots(2, 1, figsize=(5.5, 4.2), sharex=True)
    a.plot(t, col["avdd"], label="avdd", lw=0.8)
    a.plot(t, col["out"], label="out", lw=0.6)
    a.plot(t, col["ready"], label="ready", lw=0.8)
    a.plot(t, col["cal"], label="cal", lw=0.8)
    a.set_ylabel("V")
    a.legend(fontsize=7, loc="upper left")
    b.step(t, code, where="post")
    b.set_ylabel("trim code")
    b.set_xlabel("time (us)")
    a.set_title(f"Power-up, self-trim and conversions: tah bench, tt,\n"
                f"rh_ota and rh_trimdac extracted, commit {commit()}", fontsize=8)
    fig.tight_layout()
    fig.savefig(DOC / "tah_tt.png", dpi=90)


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    loop_plot()
    tah_plot()
