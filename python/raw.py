import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy


class RawError(ValueError):
    pass


class NoCrossing(Exception):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    variables: list[tuple[str, str]]
    vectors: dict[str, numpy.ndarray]


NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
PAIR = re.compile(f"{NUMBER.pattern},{NUMBER.pattern}")
FLAGS = {"real", "complex", "padded", "unpadded"}
ATTRIBUTES = {"min", "max", "color", "grid", "plot"}
IGNORED = {"date", "command", "option"}
COUNTED = {"plotname", "flags", "no. variables", "no. points"}


class Reader:
    def __init__(self, path, data):
        self.path = path
        self.data = data
        self.position = 0

    def fail(self, message):
        raise RawError(f"{self.path}: {message}")

    def line(self):
        start = self.position
        if start >= len(self.data):
            return None
        end = self.data.find(b"\n", start)
        if end < 0:
            end = len(self.data)
        self.position = end + 1
        try:
            return self.data[start:end].decode("utf-8").rstrip("\r")
        except UnicodeDecodeError:
            self.fail(f"the line at byte {start} is not text")

    def plots(self):
        plots = []
        while True:
            line = self.line()
            if line is None:
                break
            if plots and not line.strip():
                continue
            plots.append(self.plot(line, len(plots) + 1))
        if not plots:
            self.fail("holds no plot")
        return plots

    def plot(self, line, number):
        key, value = split(line)
        if key != "title":
            self.fail(f"plot {number} does not begin with a Title line: {line!r}")
        title = value
        header = {}
        variables = None
        while True:
            line = self.line()
            if line is None:
                self.fail(f"plot {number} is cut short in its header")
            key, value = split(line)
            where = f"plot {number} ({header.get('plotname', title)})"
            if key in IGNORED:
                continue
            if key in COUNTED:
                if key in header:
                    self.fail(f"{where} has a second {line.partition(':')[0]} line")
                header[key] = value
            elif key == "variables":
                for needed, label in (("plotname", "Plotname"), ("flags", "Flags"),
                                      ("no. variables", "No. Variables"), ("no. points", "No. Points")):
                    if needed not in header:
                        self.fail(f"{where} has no {label} line before its variables")
                flags = self.flags(header["flags"], where)
                count = self.count(header["no. variables"], "No. Variables", where)
                points = self.count(header["no. points"], "No. Points", where)
                if count == 0:
                    self.fail(f"{where} announces no variables")
                variables = self.variables(value, count, where)
            elif key in ("binary", "values"):
                if variables is None:
                    self.fail(f"{where} has no Variables line before its data")
                if value:
                    self.fail(f"{where} has text after {line.partition(':')[0]}:")
                width = 2 if "complex" in flags else 1
                if key == "binary":
                    table = self.binary(points, len(variables), width, where)
                else:
                    table = self.ascii(points, len(variables), width, where)
                return self.build(title, header, variables, table, where)
            elif key == "dimensions":
                self.fail(f"{where} is a multi-dimensional plot, which is not read")
            elif key == "title":
                self.fail(f"{where} has a second Title line before its data")
            else:
                self.fail(f"{where} has an unknown line or section: {line!r}")

    def flags(self, value, where):
        words = value.split()
        unknown = [word for word in words if word not in FLAGS]
        if unknown:
            self.fail(f"{where} has an unknown flag {unknown[0]!r}")
        if ("real" in words) == ("complex" in words):
            self.fail(f"{where} Flags line must hold exactly one of real and complex: {value!r}")
        return words

    def count(self, value, label, where):
        if not re.fullmatch(r"[0-9]+", value):
            self.fail(f"{where} {label} is not a count: {value!r}")
        return int(value)

    def variables(self, rest, count, where):
        lines = [rest] if rest else []
        while len(lines) < count:
            line = self.line()
            if line is None or not line[:1].isspace():
                self.fail(f"{where} lists {len(lines)} of its {count} variables")
            lines.append(line)
        variables = []
        for index, line in enumerate(lines):
            words = line.split()
            if len(words) < 3 or words[0] != str(index):
                self.fail(f"{where} variable {index} cannot be read: {line.strip()!r}")
            name, kind = words[1], words[2]
            for word in words[3:]:
                attribute = word.partition("=")[0]
                if attribute == "dims":
                    self.fail(f"{where} vector {name} has its own dimensions ({word}), "
                              "which is not read; write the raw file with an explicit vector list")
                if attribute not in ATTRIBUTES or "=" not in word:
                    self.fail(f"{where} variable {name} has an unknown field {word!r}")
            if any(name == known for known, _ in variables):
                self.fail(f"{where} lists vector {name} twice")
            variables.append((name, kind))
        return variables

    def binary(self, points, count, width, where):
        needed = 8 * points * count * width
        available = len(self.data) - self.position
        if available < needed:
            self.fail(f"{where} data cut short: {available} of {needed} bytes")
        table = numpy.frombuffer(self.data, dtype="<f8", count=points * count * width,
                                 offset=self.position).reshape(points, count, width)
        self.position += needed
        return table

    def ascii(self, points, count, width, where):
        end = self.data.find(b"\nTitle:", self.position)
        end = len(self.data) if end < 0 else end + 1
        section = self.data[self.position:end]
        self.position = end
        try:
            lines = section.decode("utf-8").split("\n")
        except UnicodeDecodeError:
            self.fail(f"{where} data is not text")
        texts = []
        line = 0
        for point in range(points):
            while line < len(lines) and not lines[line].strip():
                line += 1
            if line == len(lines):
                self.fail(f"{where} data cut short: {point} of {points} points")
            words = lines[line].split()
            if len(words) != 2 or words[0] != str(point):
                self.fail(f"{where} point {point} does not begin with its index: {lines[line]!r}")
            texts.append(words[1])
            for index in range(1, count):
                line += 1
                if line == len(lines):
                    self.fail(f"{where} data cut short in point {point}")
                words = lines[line].split()
                if not words:
                    self.fail(f"{where} point {point} has {index} of its {count} values")
                if len(words) != 1:
                    self.fail(f"{where} point {point} has a line that is not one value: {lines[line]!r}")
                texts.append(words[0])
            line += 1

        # a last line without its newline may have lost digits
        if line == len(lines) and not section.endswith(b"\n"):
            self.fail(f"{where} data cut short in point {points - 1}")
        if any(rest.strip() for rest in lines[line:]):
            self.fail(f"{where} holds more than its {points} points")

        pattern = NUMBER if width == 1 else PAIR
        for index, text in enumerate(texts):
            if not pattern.fullmatch(text):
                self.fail(f"{where} point {index // count} has a value that is not a number: {text!r}")
        if width == 2:
            texts = ",".join(texts).split(",")
        return numpy.array(texts, dtype=float).reshape(points, count, width)

    def build(self, title, header, variables, table, where):
        finite = numpy.isfinite(table).all(axis=(0, 2))
        if not finite.all():
            name = variables[int(numpy.argmin(finite))][0]
            self.fail(f"{where} vector {name} holds a value that is not finite")
        vectors = {}
        for index, (name, _) in enumerate(variables):
            if table.shape[2] == 2:
                vectors[name] = table[:, index, 0] + 1j * table[:, index, 1]
            else:
                vectors[name] = table[:, index, 0].copy()
        return Plot(title, header["plotname"], header["flags"], variables, vectors)


def split(line):
    key, colon, value = line.partition(":")
    if not colon:
        return None, None
    return key.strip().lower(), value.strip()


def read(path) -> list[Plot]:
    """Every plot of an ngspice raw file, binary or ASCII, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot be read ({error.strerror})") from None
    return Reader(path, data).plots()


def crossing(time, values, level, edge, after=0.0) -> float:
    """Time of the first crossing of level by values in direction edge at or after time after."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError("time and values must be vectors of one length")
    if not (numpy.isfinite(time).all() and numpy.isfinite(values).all()):
        raise ValueError("time and values must be finite")
    if not (math.isfinite(level) and math.isfinite(after)):
        raise ValueError("level and after must be finite")
    kept = time >= after
    time = time[kept]
    values = values[kept]
    if len(time) < 2:
        raise NoCrossing(f"fewer than two samples at or after {after}")

    # side of the level, True for below, as ngspice's .meas tracks it
    # A sample exactly at the level counts as above at the first two samples and, after them, as
    # the side opposite the one before it, so a touch from above is a fall and then a rise.
    below = values < level
    anchor = numpy.ones(len(values), dtype=bool)
    anchor[2:] = values[2:] != level
    last = numpy.maximum.accumulate(numpy.where(anchor, numpy.arange(len(values)), 0))
    below = below[last] ^ ((numpy.arange(len(values)) - last) % 2 == 1)

    if edge == "rise":
        events = numpy.flatnonzero(below[:-1] & ~below[1:])
    else:
        events = numpy.flatnonzero(~below[:-1] & below[1:])
    if len(events) == 0:
        raise NoCrossing(f"no {edge} through {level} at or after {after}")
    first = events[0]
    step = values[first + 1] - values[first]
    if step == 0:
        raise NoCrossing(f"the {edge} through {level} at {time[first]} starts on a plateau at the level")

    # ngspice 45 counts a crossing between the first two samples after td but takes its time from
    # the next two samples, a wrong or infinite figure, so it is interpolated here as any other.
    return float(time[first] + (level - values[first]) * (time[first + 1] - time[first]) / step)


def check_keys(entry, required, optional, where):
    if not isinstance(entry, dict):
        raise RawError(f"{where} is not an object")
    missing = [key for key in required if key not in entry]
    if missing:
        raise RawError(f"{where} has no {missing[0]}")
    unknown = [key for key in entry if key not in required and key not in optional]
    if unknown:
        raise RawError(f"{where} has an unknown key {unknown[0]!r}")


def edge_time(plot, edge, where):
    check_keys(edge, ("vector", "level", "edge"), ("after",), where)
    name = edge["vector"]
    if name not in plot.vectors:
        raise RawError(f"{where}: plot {plot.name} has no vector {name}")
    for key in ("level", "after"):
        number = edge.get(key, 0.0)
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise RawError(f"{where}: {key} is not a number: {number!r}")
    if edge["edge"] not in ("rise", "fall"):
        raise RawError(f"{where}: edge must be rise or fall, not {edge['edge']!r}")
    scale = plot.vectors[plot.variables[0][0]]
    values = plot.vectors[name]
    if numpy.iscomplexobj(scale) or numpy.iscomplexobj(values):
        raise RawError(f"{where}: plot {plot.name} is complex")
    return crossing(scale, values, edge["level"], edge["edge"], edge.get("after", 0.0))


def delay(plot, trig, targ) -> float:
    """Targ crossing time minus trig crossing time; trig and targ hold vector, level, edge and after."""
    return edge_time(plot, targ, "targ") - edge_time(plot, trig, "trig")


def window(plot, entry, where) -> float:
    """The largest or least value of a vector from one time to another, or its value at one time,
    with the values at the window's ends interpolated between samples, as ngspice's .meas takes them."""
    check_keys(entry, ("vector", "kind", "from", "to"), (), where)
    name = entry["vector"]
    if name not in plot.vectors:
        raise RawError(f"{where}: plot {plot.name} has no vector {name}")
    if entry["kind"] not in ("max", "min", "at"):
        raise RawError(f"{where}: kind must be max, min or at, not {entry['kind']!r}")
    for key in ("from", "to"):
        number = entry[key]
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise RawError(f"{where}: {key} is not a number: {number!r}")
    start, stop = float(entry["from"]), float(entry["to"])
    time = numpy.asarray(plot.vectors[plot.variables[0][0]], dtype=float)
    values = numpy.asarray(plot.vectors[name], dtype=float)
    if not (numpy.isfinite(time).all() and numpy.isfinite(values).all()):
        raise RawError(f"{where}: plot {plot.name} holds a value that is not finite")
    if start > stop or start < time[0] or stop > time[-1]:
        raise RawError(f"{where}: the window {start} to {stop} is not within the run, {time[0]} to {time[-1]}")
    ends = numpy.interp([start, stop], time, values)
    if entry["kind"] == "at":
        return float(ends[1])
    inside = values[(time >= start) & (time <= stop)]
    both = numpy.concatenate([ends, inside])
    return float(both.max() if entry["kind"] == "max" else both.min())


def measure(spec, folder) -> dict:
    """Delays, spreads and windows of a measure spec, its raw paths relative to folder; None where an
    edge is missing."""
    check_keys(spec, ("measures",), ("spreads", "windows"), "the spec")
    for key in ("measures", "spreads", "windows"):
        if not isinstance(spec.get(key, []), list):
            raise RawError(f"the spec's {key} is not a list")
    folder = Path(folder)
    files = {}
    delays = {}

    def plot_of(entry, name):
        path = (folder / entry["raw"]).resolve()
        if path not in files:
            files[path] = read(path)
        wanted = entry.get("plot", "Transient Analysis")
        found = [plot for plot in files[path] if plot.name == wanted]
        if len(found) != 1:
            held = ", ".join(plot.name for plot in files[path])
            raise RawError(f"measure {name}: {path} holds {len(found)} plots named {wanted!r} ({held})")
        return found[0]

    for index, entry in enumerate(spec["measures"]):
        check_keys(entry, ("name", "raw", "trig", "targ"), ("plot",), f"measure {index}")
        name = entry["name"]
        if not all(isinstance(item, str) for item in (name, entry["raw"], entry.get("plot", ""))):
            raise RawError(f"measure {index}: name, raw and plot must be strings")
        if name in delays:
            raise RawError(f"measure {name} is given twice")
        plot = plot_of(entry, name)
        try:
            delays[name] = delay(plot, entry["trig"], entry["targ"])
        except RawError as error:
            raise RawError(f"measure {name} {error}") from None
        except NoCrossing:
            delays[name] = None

    spreads = {}
    for index, entry in enumerate(spec.get("spreads", [])):
        check_keys(entry, ("name", "of"), (), f"spread {index}")
        name = entry["name"]
        if not isinstance(name, str):
            raise RawError(f"spread {index}: name must be a string")
        if name in spreads:
            raise RawError(f"spread {name} is given twice")
        listed = entry["of"]
        if not isinstance(listed, list) or not listed or not all(isinstance(item, str) for item in listed):
            raise RawError(f"spread {name}: of must be a list of measure names")
        unknown = [measured for measured in listed if measured not in delays]
        if unknown:
            raise RawError(f"spread {name} names an unknown measure {unknown[0]!r}")
        values = [delays[measured] for measured in listed]
        spreads[name] = None if None in values else max(values) - min(values)

    windows = {}
    for index, entry in enumerate(spec.get("windows", [])):
        if not isinstance(entry, dict):
            raise RawError(f"window {index} is not an object")
        name = entry.get("name")
        if not isinstance(name, str) or not isinstance(entry.get("raw"), str):
            raise RawError(f"window {index}: name and raw must be strings")
        if name in windows or name in delays:
            raise RawError(f"window {name} is given twice")
        plot = plot_of(entry, name)
        inner = {key: value for key, value in entry.items() if key not in ("name", "raw", "plot")}
        windows[name] = window(plot, inner, f"window {name}")
    result = {"delays": delays, "spreads": spreads}
    if "windows" in spec:
        result["windows"] = windows
    return result


def load_spec(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RawError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise RawError(f"{path}: not JSON ({error})") from None


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="raw", description="ngspice raw files: delays and listings")
    commands = parser.add_subparsers(dest="command", required=True)
    measure_parser = commands.add_parser("measure", help="delays and spreads of a JSON spec, as JSON")
    measure_parser.add_argument("spec")
    show_parser = commands.add_parser("show", help="plots, points and vectors of a raw file")
    show_parser.add_argument("file")
    options = parser.parse_args(arguments)
    try:
        if options.command == "measure":
            result = measure(load_spec(options.spec), Path(options.spec).parent)
            print(json.dumps(result, indent=2))
        else:
            for plot in read(options.file):
                points = len(next(iter(plot.vectors.values())))
                print(f"{plot.name}: {points} points, {plot.flags}")
                for name, kind in plot.variables:
                    print(f"    {name} ({kind})")
    except RawError as error:
        print(f"raw: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
