import re
from pathlib import Path

import numpy as np

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


def parse_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    mantissa, suffix = match.groups()
    return float(mantissa) * SCALE[suffix.lower()] if suffix else float(mantissa)


def read_wrdata(path, columns):
    text = Path(path).read_text()
    if not text.endswith("\n"):
        raise ValueError(f"{path}: truncated, no final newline")
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} rows")
    table = np.array(rows)
    if not np.isfinite(table).all():
        raise ValueError(f"{path}: values that are not finite")
    return table
