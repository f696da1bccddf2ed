import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")

from matplotlib import pyplot  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

import raw  # noqa: E402


class PlotError(ValueError):
    pass


COLUMNS = ["set", "variant", "jitter_ps", "jitter_tt_ps", "jitter_ss_ps", "worst_mismatch_pct",
           "energy_fj", "gated", "rank"]
FIGURES = ["jitter_ps", "jitter_tt_ps", "jitter_ss_ps", "worst_mismatch_pct", "energy_fj"]
MISMATCH_LIMIT = 5.0
KIT = "sg13g2_LevelUp"

# the bench's ripple run: A toggles every 40 ns from 1 ns, four periods settle, 32 are measured
START = 1e-9
PERIOD = 40e-9
SETTLE = 4
COUNT = 32
WINDOW = 3e-9
FLAT = 1e-6


# front

def read_number(text, where, column):
    if not raw.NUMBER.fullmatch(text.strip()):
        raise PlotError(f"{where}: {column} is not a number: {text!r}")
    return float(text)


def read_figures(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: cannot be read ({error.strerror})") from None
    numbered = [(number, line) for number, line in enumerate(lines, start=1)
                if line.strip() and not line.startswith("#")]
    if not numbered:
        raise PlotError(f"{path}: holds no header")

    reader = csv.DictReader(line for _, line in numbered)
    missing = [column for column in COLUMNS if column not in reader.fieldnames]
    if missing:
        raise PlotError(f"{path}: has no column {missing[0]}")

    rows = []
    for (number, _), entry in zip(numbered[1:], reader):
        where = f"{path} line {number}"
        if None in entry or None in entry.values():
            raise PlotError(f"{where}: does not have {len(reader.fieldnames)} fields")
        row = {"set": entry["set"], "variant": entry["variant"]}
        for column in FIGURES:
            row[column] = read_number(entry[column], where, column)

        # the kit's row has no gate and no rank
        row["kit"] = entry["set"] == "kit"
        if row["kit"]:
            row["gated"] = False
            row["rank"] = None
        else:
            if entry["gated"].strip() not in ("0", "1"):
                raise PlotError(f"{where}: gated is not 0 or 1: {entry['gated']!r}")
            row["gated"] = entry["gated"].strip() == "1"
            rank = entry["rank"].strip()
            if rank and not re.fullmatch(r"[0-9]+", rank):
                raise PlotError(f"{where}: rank is not a whole number: {entry['rank']!r}")
            row["rank"] = int(rank) if rank else None
        rows.append(row)

    if not any(not row["kit"] for row in rows):
        raise PlotError(f"{path}: holds no width set")
    return rows


def draw_front(rows, out, cell):
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(12, 5.5), sharey=True)
    variants = sorted({row["variant"] for row in rows if not row["kit"]})
    colours = {variant: f"C{index % 10}" for index, variant in enumerate(variants)}
    panels = [(left, "worst_mismatch_pct", "worst mismatch (%)"),
              (right, "energy_fj", "energy per transition (fJ)")]

    for axes, column, label in panels:
        for row in rows:
            x, y = row[column], row["jitter_ps"]
            if row["kit"]:
                axes.scatter(x, y, marker="D", s=60, color="black", zorder=4)
                axes.annotate(KIT, (x, y), xytext=(6, -12), textcoords="offset points", fontsize=9)
                continue
            colour = colours[row["variant"]]
            face = colour if row["gated"] else "none"
            axes.scatter(x, y, marker="o", s=36, facecolors=face, edgecolors=colour, zorder=3)
            if row["rank"] == 1:
                axes.scatter(x, y, marker="*", s=260, color=colour, edgecolors="black", zorder=5)
                axes.annotate(row["set"], (x, y), xytext=(8, 6), textcoords="offset points",
                              fontsize=9, fontweight="bold")
        axes.set_xlabel(label)
        axes.grid(True, alpha=0.3)
    left.axvline(MISMATCH_LIMIT, color="grey", linestyle="--", linewidth=1)
    left.set_ylabel("jitter (ps)")

    # legend by proxy, so that each variant and each kind of point is listed once
    handles = [Line2D([], [], linestyle="", marker="o", color=colours[variant], label=variant)
               for variant in variants]
    handles += [
        Line2D([], [], linestyle="", marker="o", color="grey", label="passes the gate"),
        Line2D([], [], linestyle="", marker="o", markerfacecolor="none", color="grey", label="fails the gate"),
        Line2D([], [], linestyle="", marker="*", markersize=14, color="grey", markeredgecolor="black",
               label="selected"),
        Line2D([], [], linestyle="", marker="D", color="black", label=KIT),
        Line2D([], [], linestyle="--", color="grey", label=f"mismatch {MISMATCH_LIMIT:g}%"),
    ]
    figure.legend(handles=handles, loc="lower center", ncol=len(handles), fontsize=9, frameon=False)

    figure.suptitle(cell)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, out)


# edges and jitter

def transient(path):
    plots = [plot for plot in raw.read(path) if plot.name == "Transient Analysis"]
    if len(plots) != 1:
        raise PlotError(f"{path}: holds {len(plots)} transient plots, not one")
    plot = plots[0]
    for name in ("time", "v(a)", "v(y)", "v(vddl)", "v(vddh)"):
        if name not in plot.vectors:
            raise PlotError(f"{path}: has no vector {name}")
    return plot


def levels(plot, cell):
    # the sine on VDDH starts at its offset, so the first sample holds each rail's nominal value
    low = float(plot.vectors["v(vddl)"][0])
    high = float(plot.vectors["v(vddh)"][0])
    if cell.startswith("frl_lsdn"):
        return high / 2, low / 2
    return low / 2, high / 2


def crossings(plot, cell, path):
    input_level, output_level = levels(plot, cell)
    found = {"rise": [], "fall": []}
    for index in range(SETTLE, SETTLE + COUNT):
        for edge, start in (("rise", START + index * PERIOD), ("fall", START + index * PERIOD + PERIOD / 2)):
            trig = dict(vector="v(a)", level=input_level, edge=edge, after=start)
            targ = dict(vector="v(y)", level=output_level, edge=edge, after=start)
            try:
                found[edge].append((raw.edge_time(plot, trig, "trig"), raw.edge_time(plot, targ, "targ")))
            except raw.NoCrossing as error:
                raise PlotError(f"{path}: edge {index} {edge}: {error}") from None
    return found


def delays(plot, cell, path):
    found = crossings(plot, cell, path)
    return {edge: [y_time - a_time for a_time, y_time in pairs] for edge, pairs in found.items()}


def spread(values):
    return max(values) - min(values)


def draw_edges(plot, cell, out):
    input_level, output_level = levels(plot, cell)
    time = plot.vectors["time"]
    inner = sorted(name for name in plot.vectors if name.startswith("v(xdut."))
    first = START + SETTLE * PERIOD
    windows = [("A rising", first), ("A falling", first + PERIOD / 2)]

    figure, panels = pyplot.subplots(1, 2, figsize=(12, 5), sharey=True)
    for axes, (label, start) in zip(panels, windows):
        kept = (time >= start) & (time <= start + WINDOW)
        for name in ["v(a)", "v(y)"] + inner:
            width = 2.0 if name in ("v(a)", "v(y)") else 1.0
            axes.plot(time[kept] * 1e9, plot.vectors[name][kept], linewidth=width, label=name)
        axes.axhline(input_level, color="C0", linestyle="--", linewidth=1, label=f"A at {input_level:g} V")
        axes.axhline(output_level, color="C1", linestyle="--", linewidth=1, label=f"Y at {output_level:g} V")
        axes.set_title(label)
        axes.set_xlabel("time (ns)")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("voltage (V)")
    panels[1].legend(loc="center right", fontsize=9)

    figure.suptitle(f"{cell}, first measured edges")
    figure.tight_layout()
    save(figure, out)


def draw_histogram(found, cell, out):
    figure, panels = pyplot.subplots(1, 2, figsize=(12, 4.5))
    for axes, edge, name, colour in ((panels[0], "rise", "tpLH", "C0"), (panels[1], "fall", "tpHL", "C3")):
        values = [delay * 1e12 for delay in found[edge]]
        label = f"{name}, {len(values)} edges, peak-to-peak {spread(values):.2f} ps"
        axes.hist(values, bins=12, color=colour, alpha=0.8, edgecolor="black", label=label)
        axes.set_xlabel(f"{name} (ps)")
        axes.set_ylabel("edges")
        axes.legend(loc="upper right", fontsize=9)
        axes.grid(True, alpha=0.3)

    figure.suptitle(f"{cell}, delays under 5% VDDH ripple")
    figure.tight_layout()
    save(figure, out)


# delay against VDDH under ripple

def supply_at(plot, moments):
    return numpy.interp(moments, plot.vectors["time"], plot.vectors["v(vddh)"])


def ripple_frequency(plot):
    # rising crossings of the nominal VDDH, which the sine starts from
    time = plot.vectors["time"]
    supply = plot.vectors["v(vddh)"]
    nominal = supply[0]
    above = supply >= nominal
    rising = numpy.flatnonzero(~above[:-1] & above[1:])
    if len(rising) < 2:
        return None
    step = (time[rising + 1] - time[rising]) / (supply[rising + 1] - supply[rising])
    moments = time[rising] + (nominal - supply[rising]) * step
    return (len(moments) - 1) / (moments[-1] - moments[0])


def fit(supply, delay, where):
    """Least-squares line of delay (ps) against VDDH (V): slope in ps/V, r and residual peak-to-peak in ps."""
    # a static VDDH leaves no line to fit, and numpy would return a number regardless
    if numpy.ptp(supply) < FLAT:
        raise PlotError(f"{where}: VDDH spans {numpy.ptp(supply):.3g} V, too little to fit a line")
    if numpy.ptp(delay) == 0:
        raise PlotError(f"{where}: every delay is equal, so r is undefined")
    slope, offset = numpy.polyfit(supply, delay, 1)
    residual = delay - (slope * supply + offset)
    return {"slope": float(slope), "r": float(numpy.corrcoef(supply, delay)[0, 1]),
            "residual": float(numpy.ptp(residual))}


def ripple_run(path, cell):
    plot = transient(path)
    found = crossings(plot, cell, path)
    run = {"name": Path(path).name, "run": Path(path).stem, "frequency": ripple_frequency(plot)}
    for edge, pairs in found.items():
        a_times, y_times = numpy.array(pairs).T
        delay = (y_times - a_times) * 1e12
        at_a = supply_at(plot, a_times)
        at_y = supply_at(plot, y_times)
        run[edge] = {"delay": delay, "at_a": at_a, "at_y": at_y,
                     "fit_a": fit(at_a, delay, f"{path}: {edge}, VDDH at A's crossing"),
                     "fit_y": fit(at_y, delay, f"{path}: {edge}, VDDH at Y's crossing")}
    return run


def ripple_line(run, edge):
    found = run[edge]
    parts = [f"pp {numpy.ptp(found['delay']):.1f} ps"]
    for label, key in (("at A", "fit_a"), ("at Y", "fit_y")):
        line = found[key]
        parts.append(f"{label}: r {line['r']:+.3f} slope {line['slope']:+.0f} ps/V "
                     f"residual {line['residual']:.1f} ps")
    return f"{run['name']} {edge}: " + "; ".join(parts)


def ripple_title(run):
    if run["frequency"] is None:
        return run["run"]
    return f"{run['run']}, {run['frequency'] / 1e6:.1f} MHz"


def draw_ripple(runs, cell, out):
    figure, panels = pyplot.subplots(2, len(runs), figsize=(4.5 * len(runs) + 1, 8), sharey="row", squeeze=False)
    for column, run in enumerate(runs):
        for row, (edge, name) in enumerate((("rise", "tpLH"), ("fall", "tpHL"))):
            axes = panels[row][column]
            found = run[edge]
            markers = (("a", "A", dict(marker="o", facecolors="none", edgecolors="C0")),
                       ("y", "Y", dict(marker="x", color="C3")))
            for key, label, style in markers:
                r = found[f"fit_{key}"]["r"]
                axes.scatter(found[f"at_{key}"], found["delay"], s=30,
                             label=f"VDDH at {label}'s crossing, r {r:+.3f}", **style)
            axes.set_title(f"{ripple_title(run)}, {edge}", fontsize=10)
            axes.set_xlabel("VDDH (V)")
            if column == 0:
                axes.set_ylabel(f"{name} (ps)")
            axes.legend(loc="best", fontsize=8)
            axes.grid(True, alpha=0.3)

    figure.suptitle(f"{cell}, delay against VDDH under ripple")
    figure.tight_layout()
    save(figure, out)


def save(figure, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=120)
    pyplot.close(figure)


# command line

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="plots", description="figures of the sweep and the bench")
    commands = parser.add_subparsers(dest="command", required=True)
    front = commands.add_parser("front", help="jitter against mismatch and energy, one point per width set")
    front.add_argument("figures", help="CSV written by frlevel select -figures")
    front.add_argument("out")
    front.add_argument("cell")
    edges = commands.add_parser("edges", help="edge waveforms and delay histograms of a ripple run")
    edges.add_argument("raw", help="ripple.raw of frlevel bench")
    edges.add_argument("edges_out")
    edges.add_argument("histogram_out")
    edges.add_argument("cell")
    ripple = commands.add_parser("ripple", help="delay against VDDH at A's and at Y's crossing, one column per run")
    ripple.add_argument("out")
    ripple.add_argument("cell")
    ripple.add_argument("raws", nargs="+", metavar="raw", help="ripple raw file of frlevel bench")
    options = parser.parse_args(arguments)

    try:
        if options.command == "front":
            draw_front(read_figures(options.figures), options.out, options.cell)
        elif options.command == "ripple":
            runs = [ripple_run(path, options.cell) for path in options.raws]
            for run in runs:
                for edge in ("rise", "fall"):
                    print(ripple_line(run, edge))
            draw_ripple(runs, options.cell, options.out)
        else:
            plot = transient(options.raw)
            found = delays(plot, options.cell, options.raw)
            for edge, name in (("rise", "tplh"), ("fall", "tphl")):
                print(f"{name}_peak_to_peak_ps = {spread(found[edge]) * 1e12:.3f}")
            draw_edges(plot, options.cell, options.edges_out)
            draw_histogram(found, options.cell, options.histogram_out)
    except (PlotError, raw.RawError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
