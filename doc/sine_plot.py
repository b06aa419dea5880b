import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COUNT = 64
SAMPLE_RATE = 8e6
CORNERS = ["tt", "ss_hot", "ss_cold"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read_runs(root):
    """{corner: [(f_in in MHz, sinad_db, sfdr_db, enob)]} from the post logs of make sine_sweep."""
    runs = {}
    for corner in CORNERS:
        rows = []
        for post in sorted(Path(root, corner, "spec", "sine").glob(f"{corner}_cycles_*/post.log")):
            figures = {}
            for line in post.read_text().splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    figures[match[1]] = float(match[2])
            if "sinad_db" not in figures:
                raise SystemExit(f"{post}: no sinad_db")
            f_mhz = figures["cycles"] / COUNT * SAMPLE_RATE / 1e6
            rows.append((f_mhz, figures["sinad_db"], figures["sfdr_db"], figures["enob"]))
        if rows:
            runs[corner] = sorted(rows)
    if not runs:
        raise SystemExit(f"{root}: no runs of make sine_sweep")
    return runs


def main(root, png):
    runs = read_runs(root)
    fig, ax = plt.subplots(figsize=(6, 3.8), dpi=90)
    for corner, rows in runs.items():
        f = [r[0] for r in rows]
        line, = ax.semilogx(f, [r[1] for r in rows], "o-", label=f"SINAD {corner}")
        ax.semilogx(f, [r[2] for r in rows], "s--", color=line.get_color(), label=f"SFDR {corner}")
        for r in rows:
            print(f"{corner:8s} {r[0]:6.3f} MHz  SINAD {r[1]:6.2f} dB  SFDR {r[2]:6.2f} dB  ENOB {r[3]:5.2f}")
    ax.axhline(59, color="grey", lw=0.8, ls=":")
    ticks = sorted({r[0] for rows in runs.values() for r in rows})
    ax.set_xticks(ticks, [f"{f:g}" for f in ticks])
    ax.minorticks_off()
    ax.set_xlabel("input frequency (MHz), 8 MS/s, 1.4..2.4 V")
    ax.set_ylabel("dB")
    ax.set_title("Held output 55 ns after the hold edge (sine bench)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    main(*sys.argv[1:3])
