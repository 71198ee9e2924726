from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

REQUIRED = ("title", "plotname", "flags", "no. variables", "no. points")
FLAGS = {"real", "complex", "padded", "unpadded"}


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    plotname: str
    is_complex: bool
    names: list[str]
    vectors: dict[str, np.ndarray] = field(repr=False)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise RawFileError(f"plot '{self.plotname}' has no vector '{name}' (it has {', '.join(self.names)})")
        return self.vectors[key]

    def __contains__(self, name):
        return name.lower() in self.vectors

    @property
    def scale(self):
        return self.vectors[self.names[0]]

    def __len__(self):
        return len(self.scale)


def read_raw(path):
    """Every plot of an ngspice raw file, binary or ascii, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from error
    if not data.strip():
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while position < len(data):
        try:
            plot, position = _read_plot(data, position)
        except RawFileError as error:
            raise RawFileError(f"{path}: plot {len(plots) + 1}: {error}") from None
        plots.append(plot)
        position = _skip_blank(data, position)
    return plots


def select_plots(plots, plotname):
    """All plots with this plotname (e.g. 'AC Analysis'), in file order."""
    found = [plot for plot in plots if plot.plotname.lower() == plotname.lower()]
    if not found:
        present = ", ".join(sorted({plot.plotname for plot in plots})) or "none"
        raise RawFileError(f"no plot named '{plotname}' (plots present: {present})")
    return found


def find_plot(plots, plotname):
    """The one plot with this plotname; several of them is an error too."""
    found = select_plots(plots, plotname)
    if len(found) > 1:
        raise RawFileError(f"{len(found)} plots are named '{plotname}', expected exactly one")
    return found[0]


def _skip_blank(data, position):
    while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
        position += 1
    return position


def _next_line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError("header ends without a newline (file truncated)")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(data, position):
    header = {}

    # header fields
    while True:
        line, position = _next_line(data, position)
        if line.strip() == "Variables:":
            break
        key, colon, value = line.partition(":")
        if not colon or not key.strip():
            raise RawFileError(f"garbled header line {line[:60]!r}")
        header[key.strip().lower()] = value.strip()

    missing = [key for key in REQUIRED if key not in header]
    if missing:
        raise RawFileError(f"header lacks {', '.join(missing)}")
    flags = set(header["flags"].lower().split())
    if not flags <= FLAGS or len(flags & {"real", "complex"}) != 1:
        raise RawFileError(f"unknown flags '{header['flags']}'")
    is_complex = "complex" in flags
    try:
        variable_count = int(header["no. variables"])
        point_count = int(header["no. points"])
    except ValueError:
        raise RawFileError("variable or point count is not an integer") from None
    if variable_count < 1 or point_count < 1:
        raise RawFileError(f"{variable_count} variables and {point_count} points")

    # variable list
    # ngspice separates the fields by tabs, and names of noise contributions may
    # hold spaces. PSP gives two flicker sources one name, so a repeat gets #2.
    names = []
    for index in range(variable_count):
        line, position = _next_line(data, position)
        fields = [field.strip() for field in line.strip().split("\t")] if "\t" in line else line.split()
        if len(fields) < 3 or fields[0] != str(index) or not fields[1]:
            raise RawFileError(f"garbled variable line {line[:60]!r}")
        name = fields[1].lower()
        repeat = 1
        while name in names:
            repeat += 1
            name = f"{fields[1].lower()}#{repeat}"
        names.append(name)

    line, position = _next_line(data, position)
    kind = line.strip()
    if kind == "Binary:":
        values, position = _binary_values(data, position, variable_count, point_count, is_complex)
    elif kind == "Values:":
        values, position = _ascii_values(data, position, variable_count, point_count, is_complex)
    else:
        raise RawFileError(f"expected 'Binary:' or 'Values:', found {line[:60]!r}")

    if not np.all(np.isfinite(values)):
        raise RawFileError("data holds a value that is not finite")
    vectors = {name: values[:, column] for column, name in enumerate(names)}
    scale = vectors[names[0]]
    if is_complex:
        if np.any(scale.imag != 0):
            raise RawFileError(f"scale '{names[0]}' has an imaginary part")
        vectors[names[0]] = scale = scale.real.copy()
    if names[0] in ("time", "frequency") and np.any(np.diff(scale) < 0):
        raise RawFileError(f"scale '{names[0]}' is not monotonic")

    plot = Plot(header["title"], header["plotname"], is_complex, names, vectors)
    return plot, position


def _binary_values(data, position, variable_count, point_count, is_complex):
    width = 16 if is_complex else 8
    size = variable_count * point_count * width
    present = len(data) - position
    if present < size:
        whole = present // (variable_count * width)
        raise RawFileError(f"truncated: {whole} of {point_count} points present")
    dtype = np.dtype("<c16") if is_complex else np.dtype("<f8")
    values = np.frombuffer(data, dtype, variable_count * point_count, position)
    position += size
    rest = _skip_blank(data, position)
    if rest < len(data) and not data.startswith(b"Title:", rest):
        raise RawFileError(f"data does not end after {point_count} points (point count wrong or file garbled)")
    return values.reshape(point_count, variable_count).copy(), position


def _ascii_values(data, position, variable_count, point_count, is_complex):
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    block = data[position:end].decode("latin-1")
    if not block.endswith("\n"):
        raise RawFileError("data ends inside a line (file truncated)")

    tokens = block.split()
    per_point = variable_count + 1
    if len(tokens) < per_point * point_count:
        raise RawFileError(f"truncated: {len(tokens) // per_point} of {point_count} points present")
    if len(tokens) > per_point * point_count:
        raise RawFileError("more values than the point count (file garbled)")

    parse = _complex_value if is_complex else float
    values = np.empty((point_count, variable_count), complex if is_complex else float)
    for point in range(point_count):
        row = tokens[point * per_point:(point + 1) * per_point]
        if row[0] != str(point):
            raise RawFileError(f"point {point} is labelled {row[0][:20]!r}")
        try:
            values[point] = [parse(token) for token in row[1:]]
        except ValueError:
            raise RawFileError(f"point {point} holds a value that is not a number") from None
    return values, end


def _complex_value(token):
    real, comma, imaginary = token.partition(",")
    if not comma:
        raise ValueError(token)
    return complex(float(real), float(imaginary))
