# Bench figures

import math
from pathlib import Path

import numpy as np

from giaprimlib import DesignError


def read_table(path, heading, what, points):
    """Rows of a wrdata file written with one scale and vector names, under the expected heading."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"the bench's {what} {path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or [word.lower() for word in lines[0]] != heading:
        found = " ".join(lines[0]) if lines else "nothing"
        raise DesignError(f"{path} is headed {found!r}, expected {' '.join(heading)!r}")
    rows = []
    for index, words in enumerate(lines[1:], 2):
        if len(words) != len(heading):
            raise DesignError(f"{path} line {index} holds {len(words)} values, expected {len(heading)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise DesignError(f"{path} line {index} holds a value that is not a number: {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in row):
            raise DesignError(f"{path} line {index} holds a value that is not finite: {' '.join(words)}")
        rows.append(row)
    if len(rows) < 2:
        raise DesignError(f"{path} holds {len(rows)} {points}")
    return np.array(rows)
