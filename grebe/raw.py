"""ngspice raw files"""

import numpy as np


class RawError(Exception):
    """The raw file is missing, truncated or not in ngspice's form."""


def read(path):
    """Return {name: array} of the first plot of a binary or ASCII ngspice raw file."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from None

    # header
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: the header ends before its data")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = _count(header, "No. Variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: the variable list is cut short")
                words = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(words) < 3 or not words[0].isdigit():
                    raise RawError(f"{path}: garbled variable line {' '.join(words)!r}")
                names.append(words[1].lower())
            continue
        if line in ("Binary:", "Values:"):
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: garbled header line {line!r}")
        header[key.strip()] = value.strip()

    for key in ("Title", "Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise RawError(f"{path}: the header has no {key}")
    count = _count(header, "No. Variables", path)
    points = _count(header, "No. Points", path)
    if len(names) != count or count < 2:
        raise RawError(f"{path}: {len(names)} variables listed, {count} announced")
    if "complex" in header["Flags"]:
        raise RawError(f"{path}: a complex plot, where a transient was expected")

    # values
    if line == "Binary:":
        need = count * points * 8
        body = data[position:position + need]
        if len(body) < need:
            raise RawError(f"{path}: truncated, {len(body)} of {need} data bytes")
        values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        words = data[position:].decode("ascii", "replace").split()
        try:
            numbers = [float(word.split(",")[0]) for index, word in enumerate(words) if index % (count + 1)]
        except ValueError:
            raise RawError(f"{path}: garbled value") from None
        if len(numbers) < count * points:
            raise RawError(f"{path}: truncated, {len(numbers)} of {count * points} values")
        values = np.array(numbers[:count * points]).reshape(points, count)

    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: the data hold a value that is not a number")
    time = values[:, 0]
    if points < 2 or np.any(np.diff(time) < 0):
        raise RawError(f"{path}: the time axis does not rise")
    return {name: values[:, index] for index, name in enumerate(names)}


def _count(header, key, path):
    try:
        value = int(header.get(key, ""))
    except ValueError:
        raise RawError(f"{path}: garbled {key}: {header.get(key)!r}") from None
    if value < 0:
        raise RawError(f"{path}: negative {key}")
    return value


def write(path, vectors, title="grebe-tank"):
    """Write {name: array} as a binary raw file in ngspice's form, time first."""
    names = list(vectors)
    values = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    lines = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(values)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines += ["Binary:"]
    with open(path, "wb") as stream:
        stream.write(("\n".join(lines) + "\n").encode("ascii"))
        stream.write(values.astype("<f8").tobytes())
