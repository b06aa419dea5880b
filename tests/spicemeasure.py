import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?:\s+(?:at|from|with)=.*)?\s*$")


def control_block(bench):
    """The .csparam cards and the .control ... .endc block of benches/BENCH.sp, as written there."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    block = re.search(r"(?ms)^\.control\b.*?^\.endc\b", text)
    if not block:
        raise ValueError(f"benches/{bench}.sp has no .control block")
    csparams = re.findall(r"(?m)^\.csparam .*$", text)
    return "\n".join(csparams + [block.group(0)])


def run(circuit, bench, folder, extra=""):
    """Run the toy circuit with the bench's measurement code; return {name: [values]} of the lines
    'name = number' that it printed. Any ngspice error raises RuntimeError."""
    deck = Path(folder) / f"{bench}_toy.sp"
    deck.write_text(f"toy circuit for the measures of benches/{bench}.sp\n{circuit}\n{extra}\n{control_block(bench)}\n.end\n")
    env = dict(os.environ)
    env.pop("SPICE_USERINIT_DIR", None)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300, env=env)
    text = done.stdout + done.stderr
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR)\b", line) or "failed!" in line]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {deck}: {errors[:3] or done.returncode}")
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    return values
