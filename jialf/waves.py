"""Reading the waveform tables that the benches write with ngspice's wrdata.

The decks set `wr_singlescale` and `wr_vecnames`, so a table is one header line of vector names
(time first) and then rows of numbers. Anything else is refused: a missing file, a header that lacks a
wanted vector, a row of another length, a word that is no number, or too few rows.
"""
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """The waveform table can't be read as a bench's output."""


def read_table(path, wanted=(), min_rows=2, scale="time"):
    """{name: array} of a wrdata table; `wanted` names must all be there; `scale` is the first column
    (time for a transient, frequency for an AC table), which must rise."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"no waveform table at {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveError(f"{path} is empty")
    names = [name.lower() for name in lines[0]]
    if not names or names[0] != scale:
        raise WaveError(f"{path}: the header does not start with {scale}: {' '.join(lines[0][:4])}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise WaveError(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveError(f"{path}:{number}: a value that is no number: {' '.join(words)[:80]}") from None
    if len(rows) < min_rows:
        raise WaveError(f"{path}: {len(rows)} rows, fewer than {min_rows}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise WaveError(f"{path}: {scale} does not rise")
    data = {name: table[:, i] for i, name in enumerate(names)}
    missing = [name for name in wanted if name.lower() not in data]
    if missing:
        raise WaveError(f"{path}: no vector {', '.join(missing)} (has {', '.join(names)})")
    return data
