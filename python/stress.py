import argparse
import math
import os
import re
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import raw

THIN = ("sg13_lv_nmos", "sg13_lv_pmos")
THICK = ("sg13_hv_nmos", "sg13_hv_pmos")

# kit device models that an X line may name, and the nets each takes
MODELS = {
    "sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4,
    "rppd": 3, "rsil": 3, "rhigh": 3,
    "dantenna": 2, "dpantenna": 2,
}
TERMINALS = "dgsb"
PAIRS = ((0, 1), (0, 2), (0, 3), (1, 2), (1, 3), (2, 3))
GATE_SOURCE = (1, 2)

TRANSIENT = "transient"
DC = "dc"
PLOT_KINDS = {
    "transient analysis": TRANSIENT,
    "operating point": DC,
    "dc transfer characteristic": DC,
}

# rounding in v(p) - v(q) must not put a pair exactly at the limit over it
SLACK = 1e-9

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?[a-z]*", re.IGNORECASE)
PARAMETER = re.compile(r"[a-z_]\w*=\S+", re.IGNORECASE)
NAME = re.compile(r"[^\s=]+")

FIGURES = (
    ("lv", TRANSIENT, "lv_transient_max_v"),
    ("lv", DC, "lv_dc_max_v"),
    ("hv", TRANSIENT, "hv_transient_max_v"),
    ("hv", DC, "hv_dc_max_v"),
    ("hv", "vgs", "hv_vgs_max_v"),
)


class StressError(Exception):
    pass


class Device:
    def __init__(self, name, nets, model, line):
        self.name = name
        self.nets = nets
        self.model = model
        self.line = line
        self.oxide = "lv" if model in THIN else "hv"


class Worst:
    def __init__(self, value, device, pair, path, plot, index):
        self.value = value
        self.device = device
        self.pair = pair
        self.path = path
        self.plot = plot
        self.index = index


# netlist

def statements(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as problem:
        raise StressError(f"cannot read netlist {path}: {problem.strerror}")

    result = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not result:
                raise StressError(f"{path} line {number}: continuation with no line before it")
            result[-1][1] += " " + text[1:]
            continue
        result.append([number, text])
    return result


def read_netlist(path, cell):
    inside = False
    ports = []
    devices = []
    for number, text in statements(path):
        tokens = re.sub(r"\s*=\s*", "=", text).split()
        word = tokens[0].lower()

        if not inside:
            if word == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
                inside = True
                for token in tokens[2:]:
                    if "=" in token or token.lower() == "params:":
                        break
                    ports.append(token.lower())
            continue

        where = f"{path} line {number}"
        if word == ".ends":
            return ports, devices
        if word.startswith("x"):
            device = kit_device(where, number, tokens)
            if device.model in THIN + THICK:
                devices.append(device)
        elif word[0] in "cr":
            passive(where, tokens)
        else:
            raise StressError(f"{where}: not a kit device, C or R line: {text}")

    if not inside:
        raise StressError(f"{path} has no subckt {cell}")
    raise StressError(f"{path}: subckt {cell} has no .ends")


def kit_device(where, number, tokens):
    # the model is the last word before the parameters
    first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if first < 2 or not all(NAME.fullmatch(token) for token in tokens[:first]):
        raise StressError(f"{where}: a device needs nets and a model: {' '.join(tokens)}")
    model = tokens[first - 1].lower()
    if model not in MODELS:
        raise StressError(f"{where}: {tokens[first - 1]} is not a device model of ihp-sg13g2")
    nets = tokens[1:first - 1]
    if len(nets) != MODELS[model]:
        raise StressError(f"{where}: {model} takes {MODELS[model]} nets, not {len(nets)}: {' '.join(tokens)}")
    parameters(where, tokens[first:])
    return Device(tokens[0].lower(), tuple(token.lower() for token in nets), model, number)


def passive(where, tokens):
    if len(tokens) < 4 or not all(NAME.fullmatch(token) for token in tokens[:3]):
        raise StressError(f"{where}: a C or R line needs two nets and a value: {' '.join(tokens)}")
    if not NUMBER.fullmatch(tokens[3]):
        raise StressError(f"{where}: {tokens[3]} is not a value")
    parameters(where, tokens[4:])


def parameters(where, tokens):
    for token in tokens:
        if not PARAMETER.fullmatch(token):
            raise StressError(f"{where}: {token} is not a key=value parameter")


# waveforms

def plot_kind(plot, path):
    kind = PLOT_KINDS.get(plot.name.strip().lower())
    if kind is None:
        raise StressError(f"{path}: plot '{plot.name}' is neither a transient nor a DC plot")
    if kind == TRANSIENT and plot.variables[0][0].lower() != "time":
        raise StressError(f"{path}: transient plot '{plot.name}' has no time scale")
    return kind


def waveforms(plot, path, nets, ports, instance):
    vectors = {name.lower(): values for name, values in plot.vectors.items()}
    length = len(plot.vectors[plot.variables[0][0]])
    if length == 0:
        raise StressError(f"{path}: plot '{plot.name}' holds no point")

    result = {"0": numpy.zeros(length)}
    for net in nets:
        if net == "0":
            continue
        name = f"v({net})" if net in ports else f"v({instance}.{net})"
        if name not in vectors:
            raise StressError(f"{path}: plot '{plot.name}' has no waveform {name} for net {net}")
        if numpy.iscomplexobj(vectors[name]):
            raise StressError(f"{path}: waveform {name} in plot '{plot.name}' is complex")
        result[net] = vectors[name]
    return result


def measure(devices, ports, instance, paths):
    nets = sorted({net for device in devices for net in device.nets})
    worst = {}
    kinds = set()
    for path in paths:
        try:
            plots = raw.read(path)
        except raw.RawError as problem:
            raise StressError(str(problem))

        for plot in plots:
            kind = plot_kind(plot, path)
            kinds.add(kind)
            voltages = waveforms(plot, path, nets, ports, instance)
            for device in devices:
                for pair in PAIRS:
                    first, second = (voltages[device.nets[terminal]] for terminal in pair)
                    difference = numpy.abs(first - second)
                    index = int(numpy.argmax(difference))
                    value = float(difference[index])

                    keys = [(device.oxide, kind)]
                    if device.oxide == "hv" and pair == GATE_SOURCE:
                        keys.append(("hv", "vgs"))
                    for key in keys:
                        if key not in worst or value > worst[key].value:
                            worst[key] = Worst(value, device, pair, path, plot, index)
    return worst, kinds


# report

def plain(text, fallback):
    # the bench reader takes every line with '=' for a figure and every line with "error" for a failure
    if "=" in text or "error" in text.lower():
        return fallback
    return text


def place(worst):
    plot = worst.plot
    scale = plot.variables[0][0]
    if plot.name.strip().lower() == "operating point":
        return "in the operating point"
    if scale.lower() == "time":
        return f"at {plot.vectors[scale][worst.index] * 1e9:.5g} ns"
    return plain(f"at {scale} {plot.vectors[scale][worst.index]:.4g}", f"at point {worst.index}")


def describe(name, worst, instance, paths, limit):
    device = worst.device
    label = plain(f"{instance}.{device.name}", f"the device on netlist line {device.line}")
    pair = "-".join(TERMINALS[terminal] for terminal in worst.pair)
    source = plain(worst.path, f"raw file {paths.index(worst.path) + 1}")
    verdict = "over" if worst.value > limit + SLACK else "within"
    return (f"{name} at {label} {device.model} {pair} in {source}, {worst.value:.4f} V {place(worst)}, "
            f"{verdict} the {limit:g} V limit")


def report(devices, worst, kinds, instance, paths, limits):
    oxides = {device.oxide for device in devices}
    absent = {"lv": "the cell has no thin-oxide device", "hv": "the cell has no thick-oxide device"}
    over = False
    for oxide, kind, name in FIGURES:
        if oxide not in oxides:
            print(f"{name} not measured, {absent[oxide]}")
            continue
        if kind == DC and DC not in kinds:
            print(f"{name} not measured, no DC plot given")
            continue
        print(f"{name} = {worst[(oxide, kind)].value:.4f}")
        if oxide == "lv":
            print(describe(name, worst[(oxide, kind)], instance, paths, limits[kind]))
            over = over or worst[(oxide, kind)].value > limits[kind] + SLACK
    return over


def arguments():
    parser = argparse.ArgumentParser(
        prog="stress",
        description="largest voltage between the terminals of each transistor of a cell, "
        "with the thin-oxide ones held to a limit",
    )
    parser.add_argument("--netlist", required=True, help="extracted netlist of the cell")
    parser.add_argument("--cell", required=True, help="subckt name of the cell")
    parser.add_argument("--instance", default="xdut", help="instance name of the cell in the bench")
    parser.add_argument("--transient-limit", type=float, default=1.65,
                        help="thin-oxide limit in transient plots, in volts")
    parser.add_argument("--dc-limit", type=float, default=1.32,
                        help="thin-oxide limit in operating point and DC sweep plots, in volts")
    parser.add_argument("raw", nargs="+", help="ngspice raw files")
    options = parser.parse_args()

    for limit in (options.transient_limit, options.dc_limit):
        if not math.isfinite(limit) or limit <= 0:
            parser.error(f"limit {limit} is not a positive number of volts")
    if not NAME.fullmatch(options.instance):
        parser.error(f"{options.instance!r} is not an instance name")
    options.instance = options.instance.lower()
    return options


def main():
    options = arguments()
    try:
        ports, devices = read_netlist(options.netlist, options.cell)
        if not devices:
            raise StressError(f"subckt {options.cell} in {options.netlist} has no transistor")
        worst, kinds = measure(devices, ports, options.instance, options.raw)
        if TRANSIENT not in kinds:
            raise StressError("no raw file holds a transient plot")
    except StressError as problem:
        print(f"stress: {problem}", file=sys.stderr)
        return 2

    limits = {TRANSIENT: options.transient_limit, DC: options.dc_limit}
    over = report(devices, worst, kinds, options.instance, options.raw, limits)
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
