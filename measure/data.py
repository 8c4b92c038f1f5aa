import os
import re
from pathlib import Path

import numpy as np

PRINTED = re.compile(r"^\s*([A-Za-z_][\w.()#\[\]]*)\s*=\s*(\S+)\s*$")


def printed(text):
    """Every "name = number" line of an ngspice log; a name printed twice or an unreadable number fails."""
    values = {}
    for line in text.splitlines():
        found = PRINTED.match(line)
        if not found:
            continue
        name, number = found.groups()
        try:
            value = float(number)
        except ValueError:
            raise ValueError(f"unreadable number for {name}: {number}") from None
        if name in values:
            raise ValueError(f"{name} is printed twice")
        values[name] = value
    return values


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_columns(path, count):
    """Rows of a wrdata file; every line must hold exactly count numbers."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no data file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != count:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {count}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable number") from None
    if not rows:
        raise ValueError(f"{path} holds no data")
    return np.array(rows)
