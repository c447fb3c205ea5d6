import re
from pathlib import Path

import numpy as np

DATA_MARKER = re.compile(rb"^(Binary|Values):\n", re.MULTILINE)


def parse_header(text):
    fields, names = {}, []
    lines = iter(text.splitlines())
    for line in lines:
        if line == "Variables:":
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise ValueError(f"raw header line {line!r}")
        fields[key.strip()] = value.strip()
    else:
        raise ValueError("raw header has no variable list")
    for line in lines:
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(len(names)):
            raise ValueError(f"raw variable line {line!r}")
        names.append(parts[1].lower())
    missing = {"Flags", "No. Variables", "No. Points"} - fields.keys()
    if missing:
        raise ValueError(f"raw header lacks {sorted(missing)}")
    count = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    if count != len(names) or len(set(names)) != count or points < 1:
        raise ValueError(f"raw header: {count} variables, {len(names)} listed, {points} points")
    flags = fields["Flags"].lower().split()
    if "complex" not in flags and "real" not in flags:
        raise ValueError(f"raw flags {fields['Flags']!r}")
    return names, points, "complex" in flags


def read_binary(body, count, points, complex_values):
    width = 2 if complex_values else 1
    if len(body) != points * count * width * 8:
        raise ValueError(f"binary raw data holds {len(body)} bytes, expected {points * count * width * 8}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count, width)
    return values[..., 0] + 1j * values[..., 1] if complex_values else values[..., 0]


def complex_field(field):
    real, imaginary = field.split(",")
    return complex(float(real), float(imaginary))


def read_ascii(body, count, points, complex_values):
    # ngspice closes every point with a blank line, so a cut file shows at its end
    if not body.endswith(b"\n\n"):
        raise ValueError("ascii raw data cut short")
    tokens = body.decode("ascii").split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"ascii raw data holds {len(tokens)} fields, expected {points * (count + 1)}")
    rows = np.array(tokens, dtype=object).reshape(points, count + 1)
    if list(rows[:, 0]) != [str(index) for index in range(points)]:
        raise ValueError("ascii raw point numbers out of sequence")
    if complex_values:
        return np.array([[complex_field(field) for field in row[1:]] for row in rows])
    return rows[:, 1:].astype(float)


def read_raw(path):
    data = Path(path).read_bytes()
    marker = DATA_MARKER.search(data)
    if not marker:
        raise ValueError(f"{path}: no Binary: or Values: section")
    names, points, complex_values = parse_header(data[:marker.start()].decode("utf-8"))
    body = data[marker.end():]
    reader = read_binary if marker.group(1) == b"Binary" else read_ascii
    values = reader(body, len(names), points, complex_values)
    if not np.isfinite(values).all():
        raise ValueError(f"{path}: values that are not finite")
    return {name: values[:, index] for index, name in enumerate(names)}
