from pathlib import Path

import numpy as np


def read_rows(path, what, columns=None, names=""):
    """The rows of a whitespace table that ngspice's wrdata wrote, as an array; a first line of names
    is skipped. A missing file, a line that is not numbers, a row of another width or no rows raises
    ValueError."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such {what}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 1:
                continue
            raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        width = columns if columns is not None else (len(rows[0]) if rows else len(values))
        if len(values) != width:
            expected = f", expected {names}" if names else ""
            raise ValueError(f"{path}:{number}: {len(values)} columns{expected}")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data")
    return np.array(rows)
