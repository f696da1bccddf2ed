import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "raw"
SCRIPT = ROOT / "python" / "raw.py"
sys.path.insert(0, str(ROOT / "python"))

import raw  # noqa: E402

ns = 1e-9
INPUT_RISE = dict(vector="v(a)", level=0.6, edge="rise")


def ramp():
    plots = raw.read(CASES / "ramp.ascii")
    assert len(plots) == 1
    return plots[0]


def write_binary(path, plots):
    with open(path, "wb") as file:
        for plot in plots:
            table = numpy.column_stack([plot.vectors[name] for name, _ in plot.variables])
            if numpy.iscomplexobj(table):
                table = numpy.stack([table.real, table.imag], axis=2)
            lines = [f"Title: {plot.title}", "Date: Thu Jan  1 00:00:00  1970", f"Plotname: {plot.name}",
                     f"Flags: {plot.flags}", f"No. Variables: {len(plot.variables)}",
                     f"No. Points: {len(table)}", "Variables:"]
            lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(plot.variables)]
            lines.append("Binary:")
            file.write(("\n".join(lines) + "\n").encode())
            file.write(table.astype("<f8").tobytes())


def write_ascii(path, time, columns):
    lines = ["Title: edge", "Date: Thu Jan  1 00:00:00  1970", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(columns) + 1}", f"No. Points: {len(time)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index + 1}\t{name}\tvoltage" for index, name in enumerate(columns)]
    lines.append("Values:")
    for point, moment in enumerate(time):
        lines.append(f" {point}\t{moment:.15e}")
        lines += [f"\t{values[point]:.15e}" for values in columns.values()]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def run_ngspice(folder, deck):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set, so the kit's .spiceinit cannot be found"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert kit.is_file(), f"{kit} is missing"
    (folder / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


# reading

def test_ramp_is_read():
    plot = ramp()
    assert plot.title == "ramp"
    assert plot.name == "Transient Analysis"
    assert plot.flags == "real"
    assert plot.variables == [("time", "time"), ("v(a)", "voltage"), ("v(y)", "voltage"), ("v(z)", "voltage")]
    assert list(plot.vectors) == ["time", "v(a)", "v(y)", "v(z)"]
    assert all(len(vector) == 14 for vector in plot.vectors.values())
    assert plot.vectors["time"][4] == 1.05e-9
    assert plot.vectors["v(a)"][4] == 0.3
    assert plot.vectors["v(y)"][5] == 2.0


def test_binary_and_ascii_agree(tmp_path):
    ascii = ramp()
    write_binary(tmp_path / "ramp.raw", [ascii])
    [binary] = raw.read(tmp_path / "ramp.raw")
    assert (binary.title, binary.name, binary.flags) == (ascii.title, ascii.name, ascii.flags)
    assert binary.variables == ascii.variables
    for name, vector in ascii.vectors.items():
        assert binary.vectors[name].dtype == numpy.float64
        assert numpy.array_equal(binary.vectors[name], vector)


def test_complex_binary_and_ascii_agree(tmp_path):
    text = "\n".join([
        "Title: ac", "Date: Thu Jan  1 00:00:00  1970", "Plotname: AC Analysis", "Flags: complex",
        "No. Variables: 2", "No. Points: 2", "Variables:",
        "\t0\tfrequency\tfrequency grid=3", "\t1\tv(y)\tvoltage", "Values:",
        " 0\t1.000000000000000e+06,0.000000000000000e+00", "\t1.000000000000000e+00,-1.000000000000000e-03", "",
        " 1\t1.000000000000000e+09,0.000000000000000e+00", "\t5.000000000000000e-01,-5.000000000000000e-01", "",
    ]) + "\n"
    (tmp_path / "ac.ascii").write_text(text)
    [ascii] = raw.read(tmp_path / "ac.ascii")
    assert ascii.vectors["v(y)"][1] == complex(0.5, -0.5)
    assert ascii.variables[0] == ("frequency", "frequency")
    write_binary(tmp_path / "ac.raw", [ascii])
    [binary] = raw.read(tmp_path / "ac.raw")
    for name, vector in ascii.vectors.items():
        assert numpy.array_equal(binary.vectors[name], vector)


def test_transient_then_operating_point(tmp_path):
    plots = raw.read(CASES / "tran_op.ascii")
    assert [plot.name for plot in plots] == ["Transient Analysis", "Operating Point"]
    transient, point = plots
    assert [name for name, _ in transient.variables] == ["time", "v(a)", "v(xdut.h_n)"]
    assert list(transient.vectors["v(xdut.h_n)"]) == [3.3, 3.3, 3.1, 0.05]
    assert point.variables == [("v(a)", "voltage"), ("v(y)", "voltage"), ("i(vddh)", "current")]
    assert point.vectors["v(y)"].tolist() == [3.3]
    assert point.vectors["i(vddh)"].tolist() == [-1.25e-11]

    write_binary(tmp_path / "tran_op.raw", plots)
    binary = raw.read(tmp_path / "tran_op.raw")
    assert [plot.name for plot in binary] == ["Transient Analysis", "Operating Point"]
    for ours, theirs in zip(plots, binary):
        assert ours.variables == theirs.variables
        for name in ours.vectors:
            assert numpy.array_equal(ours.vectors[name], theirs.vectors[name])


# crossings

@pytest.mark.parametrize("vector, level, edge, after, expected", [
    ("v(a)", 0.6, "rise", 0.0, 1.05 * ns + 0.2 * ns / 3),
    ("v(a)", 0.6, "fall", 0.0, 3.2 * ns),
    ("v(y)", 1.65, "rise", 0.0, 0.5 * ns),
    ("v(y)", 1.65, "fall", 0.0, 1.25 * ns + 0.25 * ns * 0.35 / 1.5),
    ("v(y)", 1.65, "rise", 2 * ns, 3.4 * ns + 0.2 * ns * 1.05 / 1.8),
    ("v(z)", 1.65, "fall", 0.0, 1.75 * ns),
    ("v(z)", 1.65, "rise", 0.0, 3.8 * ns),
])
def test_crossings_of_the_ramp(vector, level, edge, after, expected):
    plot = ramp()
    found = raw.crossing(plot.vectors["time"], plot.vectors[vector], level, edge, after)
    assert abs(found - expected) <= 1e-15


def test_after_skips_an_earlier_crossing():
    plot = ramp()
    time, output = plot.vectors["time"], plot.vectors["v(y)"]
    assert abs(raw.crossing(time, output, 1.65, "rise") - 0.5 * ns) <= 1e-15
    assert abs(raw.crossing(time, output, 1.65, "rise", after=0.6 * ns) - (3.4 * ns + 0.2 * ns * 1.05 / 1.8)) <= 1e-15
    with pytest.raises(raw.NoCrossing):
        raw.crossing(time, output, 1.65, "rise", after=3.7 * ns)


def test_delay_of_the_ramp():
    plot = ramp()
    assert abs(raw.delay(plot, INPUT_RISE, dict(vector="v(y)", level=1.65, edge="fall"))
               - (1.25 * ns + 0.25 * ns * 0.35 / 1.5 - 1.05 * ns - 0.2 * ns / 3)) <= 1e-15
    with pytest.raises(raw.NoCrossing):
        raw.delay(plot, INPUT_RISE, dict(vector="v(z)", level=1.65, edge="rise", after=4.5 * ns))


# values at t = 0, 1, 2, ... s, level 0.5; results as ngspice 45 gives them
EDGES = [
    ("sample at the level rising", [0, 0, 0.25, 0.5, 1, 1], "rise", 0, 3.0),
    ("sample at the level falling", [1, 1, 0.75, 0.5, 0, 0], "fall", 0, 3.0),
    ("touch from below is a rise", [0, 0, 0.5, 0, 0, 1, 1], "rise", 0, 2.0),
    ("touch from above is a fall", [1, 1, 0.5, 1, 1, 0, 0, 1], "fall", 0, 2.0),
    ("touch from above is a rise too", [1, 1, 0.5, 1, 1, 0, 0, 1], "rise", 0, 2.0),
    ("plateau at the level falling", [1, 1, 0.5, 0.5, 0.5, 0, 0], "fall", 0, 2.0),
    ("plateau at the level rising", [1, 1, 0.5, 0.5, 0.5, 1, 1], "rise", 0, None),
    ("first sample at the level rising", [0.5, 1, 1, 0, 0, 1], "rise", 0, 4.5),
    ("second sample at the level", [1, 0.5, 1, 1, 0, 0], "fall", 0, 3.5),
    ("after on a sample at the level", [0, 0, 0.5, 1, 1, 0, 0, 1], "rise", 2, 6.5),
    ("after on a sample", [0, 0, 0, 0.25, 1, 1], "rise", 2, 3 + 1 / 3),
    ("crossing astride after", [0, 0, 0, 1, 1, 1, 0, 0, 1], "rise", 2.5, 7.5),
    ("after between samples", [0, 0, 0, 1, 1, 1, 0, 0, 1], "fall", 2.5, 5.5),
    ("no crossing", [0, 0, 0.25, 0.25, 0], "rise", 0, None),
]

# crossings in the first interval at or after td: ours, then what ngspice 45 gives
FIRST_INTERVAL = [
    ("first interval", [0, 0, 0, 1, 0.75, 1], "rise", 2, 2.5, 5.0),
    ("first sample at the level falling", [0.5, 0, 0, 1, 1, 0], "fall", 0, 0.0, None),
]


def found(values, edge, after):
    try:
        return raw.crossing(numpy.arange(len(values), dtype=float), values, 0.5, edge, after)
    except raw.NoCrossing:
        return None


@pytest.mark.parametrize("label, values, edge, after, expected", EDGES, ids=[case[0] for case in EDGES])
def test_edge_cases(label, values, edge, after, expected):
    assert found(values, edge, after) == expected


@pytest.mark.parametrize("label, values, edge, after, ours, theirs", FIRST_INTERVAL,
                         ids=[case[0] for case in FIRST_INTERVAL])
def test_first_interval(label, values, edge, after, ours, theirs):
    assert found(values, edge, after) == ours


def test_edge_cases_agree_with_ngspice(tmp_path):
    # whole seconds, because ngspice reads td with its own parser, which can land an ulp off the time in the raw file
    deck = ["edge cases for the raw reader", "v1 1 0 1", "r1 1 0 1k", ".control", "op", "set numdgt=12"]
    cases = [(values, edge, after, expected) for _, values, edge, after, expected in EDGES]
    cases += [(values, edge, after, theirs) for _, values, edge, after, _, theirs in FIRST_INTERVAL]
    for index, (values, edge, after, _) in enumerate(cases):
        write_ascii(tmp_path / f"edge{index}.raw", numpy.arange(len(values), dtype=float), {"v(x)": values})
        deck += [f"load edge{index}.raw",
                 f"meas tran m{index} trig at=0 targ v(x) val=0.5 {edge}=1 td={after}",
                 f"print m{index}"]
    deck += ["echo edges done", ".endc", ".end"]
    (tmp_path / "edges.sp").write_text("\n".join(deck) + "\n")
    output = run_ngspice(tmp_path, "edges.sp")
    assert "edges done" in output, output
    measured = {int(index): float(value) for index, value in re.findall(r"^m(\d+) = (\S+)$", output, re.M)}
    for index, (values, edge, after, expected) in enumerate(cases):
        if expected is None:
            assert index not in measured, (values, edge, after, measured.get(index))
        else:
            assert measured.get(index) == pytest.approx(expected, rel=1e-6, abs=1e-12), (values, edge, after)


# measures and spreads

def test_measure_spreads_in_both_orders():
    spec = json.loads((CASES / "spreads.json").read_text())
    y_fall = 1.25 * ns + 0.25 * ns * 0.35 / 1.5 - (1.05 * ns + 0.2 * ns / 3)
    y_rise = 3.4 * ns + 0.2 * ns * 1.05 / 1.8 - 3.2 * ns
    z_fall = 1.75 * ns - (1.05 * ns + 0.2 * ns / 3)
    z_rise = 3.8 * ns - 3.2 * ns
    spreads = {"all": z_fall - y_fall, "y": y_rise - y_fall, "late": None, "z": z_fall - z_rise}
    assert spreads["all"] > spreads["y"] > spreads["z"]
    for order in (spec["spreads"], spec["spreads"][::-1]):
        result = raw.measure(dict(spec, spreads=order), CASES)
        delays = result["delays"]
        assert list(delays) == ["y_fall", "y_rise", "z_fall", "z_rise", "z_late"]
        for name, expected in (("y_fall", y_fall), ("y_rise", y_rise), ("z_fall", z_fall), ("z_rise", z_rise)):
            assert abs(delays[name] - expected) <= 1e-15
        assert delays["z_late"] is None
        assert set(result["spreads"]) == set(spreads)
        for name, expected in spreads.items():
            if expected is None:
                assert result["spreads"][name] is None
            else:
                assert abs(result["spreads"][name] - expected) <= 1e-15


def test_measure_reads_each_file_once(monkeypatch):
    calls = []
    reader = raw.read

    def counted(path):
        calls.append(path)
        return reader(path)

    monkeypatch.setattr(raw, "read", counted)
    raw.measure(json.loads((CASES / "spreads.json").read_text()), CASES)
    assert len(calls) == 1


def spec_with(**changes):
    entry = {"name": "d", "raw": "ramp.ascii", "trig": INPUT_RISE, "targ": dict(vector="v(y)", level=1.65, edge="fall")}
    entry.update(changes)
    return {"measures": [entry]}


@pytest.mark.parametrize("spec, message", [
    (spec_with(targ=dict(vector="v(q)", level=1.65, edge="fall")), "no vector v\\(q\\)"),
    (spec_with(plot="AC Analysis"), "0 plots named 'AC Analysis'"),
    (spec_with(raw="absent.raw"), "absent.raw: cannot be read"),
    (spec_with(trig=dict(vector="v(a)", level=0.6, edge="rise", afer=1e-9)), "unknown key 'afer'"),
    (spec_with(trig=dict(vector="v(a)", level="0.6", edge="rise")), "level is not a number"),
    (spec_with(trig=dict(vector="v(a)", level=float("nan"), edge="rise")), "level is not a number"),
    (spec_with(trig=dict(vector="v(a)", level=0.6, edge="up")), "edge must be rise or fall"),
    (spec_with(name=["d"]), "name, raw and plot must be strings"),
    (dict(spec_with(), spreads=[{"name": "s", "of": ["d", "e"]}]), "unknown measure 'e'"),
    ({"measures": spec_with()["measures"] * 2}, "given twice"),
])
def test_measure_refuses(spec, message):
    with pytest.raises(raw.RawError, match=message):
        raw.measure(spec, CASES)


def test_cli_measure():
    result = run_cli("measure", CASES / "spreads.json")
    assert result.returncode == 0, result.stderr
    expected = raw.measure(json.loads((CASES / "spreads.json").read_text()), CASES)
    assert json.loads(result.stdout) == expected


def test_cli_show():
    result = run_cli("show", CASES / "tran_op.ascii")
    assert result.returncode == 0, result.stderr
    assert "Transient Analysis: 4 points" in result.stdout
    assert "Operating Point: 1 points" in result.stdout
    assert "v(xdut.h_n)" in result.stdout and "i(vddh)" in result.stdout


# broken files

BROKEN = [
    ("no title", "Title: ramp\n", "", "does not begin with a Title line"),
    ("no plotname", "Plotname: Transient Analysis\n", "", "no Plotname line"),
    ("no flags", "Flags: real\n", "", "no Flags line"),
    ("no variable count", "No. Variables: 4\n", "", "no No. Variables line"),
    ("no point count", "No. Points: 14\n", "", "no No. Points line"),
    ("no variables line", "Variables:\n", "", "unknown line or section"),
    ("variable count", "No. Variables: 4", "No. Variables: four", "No. Variables is not a count"),
    ("flags", "Flags: real", "Flags: rea1", "unknown flag"),
    ("short variable list", "No. Variables: 4", "No. Variables: 5", "lists 4 of its 5 variables"),
    ("letter in a value", "\t2.000000000000000e+00", "\t2.00000000000000Oe+00", "not a number"),
    ("nan", "\t2.000000000000000e+00", "\tnan", "not a number"),
    ("unknown section", "Values:", "Valves:", "unknown line or section"),
    ("own dimensions", "\tv(z)\tvoltage", "\tv(z)\tvoltage dims=1", "own dimensions"),
    ("index out of order", " 5\t", " 6\t", "point 5 does not begin with its index"),
    ("missing value", "\t2.000000000000000e+00\n", "", "point 5 has 3 of its 4 values"),
    ("more points announced", "No. Points: 14", "No. Points: 15", "cut short: 14 of 15 points"),
    ("fewer points announced", "No. Points: 14", "No. Points: 13", "holds more than its 13 points"),
]


@pytest.mark.parametrize("label, old, new, message", BROKEN, ids=[case[0] for case in BROKEN])
def test_broken_ascii(tmp_path, label, old, new, message):
    text = (CASES / "ramp.ascii").read_text()
    assert old in text
    (tmp_path / "broken.raw").write_text(text.replace(old, new, 1))
    with pytest.raises(raw.RawError, match=re.escape(message)):
        raw.read(tmp_path / "broken.raw")


def test_cut_short_ascii():
    with pytest.raises(raw.RawError, match=r"cut_short\.ascii: .*cut short in point 9"):
        raw.read(CASES / "cut_short.ascii")


def test_cut_at_a_line_end(tmp_path):
    text = (CASES / "ramp.ascii").read_text()
    (tmp_path / "cut.raw").write_text(text[:text.index(" 13\t")])
    with pytest.raises(raw.RawError, match="cut short: 13 of 14 points"):
        raw.read(tmp_path / "cut.raw")


def test_cut_in_the_last_value(tmp_path):
    text = (CASES / "ramp.ascii").read_text()
    assert text.endswith("\t3.300000000000000e+00\n\n")
    (tmp_path / "cut.raw").write_text(text[:-8])
    with pytest.raises(raw.RawError, match="cut short in point 13"):
        raw.read(tmp_path / "cut.raw")


def test_garbled_header():
    with pytest.raises(raw.RawError, match=r"garbled\.ascii: .*No\. Points is not a count: '1#4'"):
        raw.read(CASES / "garbled.ascii")


def test_cut_short_binary(tmp_path):
    write_binary(tmp_path / "ramp.raw", [ramp()])
    data = (tmp_path / "ramp.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-5])
    with pytest.raises(raw.RawError, match=r"cut\.raw: .*cut short: 443 of 448 bytes"):
        raw.read(tmp_path / "cut.raw")
    (tmp_path / "long.raw").write_bytes(data + bytes(16))
    with pytest.raises(raw.RawError, match="does not begin with a Title line"):
        raw.read(tmp_path / "long.raw")


def test_missing_and_empty_files(tmp_path):
    with pytest.raises(raw.RawError, match="absent.raw: cannot be read"):
        raw.read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(raw.RawError, match="holds no plot"):
        raw.read(tmp_path / "empty.raw")


def test_cli_fails_on_broken_files(tmp_path):
    write_binary(tmp_path / "ramp.raw", [ramp()])
    (tmp_path / "cut.raw").write_bytes((tmp_path / "ramp.raw").read_bytes()[:-5])
    for file in (CASES / "cut_short.ascii", CASES / "garbled.ascii", tmp_path / "cut.raw", tmp_path / "absent.raw"):
        result = run_cli("show", file)
        assert result.returncode == 2, file
        assert result.stderr.startswith(f"raw: {file}: "), result.stderr
        assert result.stdout == ""

    spec = json.loads((CASES / "spreads.json").read_text())
    for file in (CASES / "cut_short.ascii", CASES / "garbled.ascii"):
        spec["measures"][0]["raw"] = str(file)
        (tmp_path / "spec.json").write_text(json.dumps(spec))
        result = run_cli("measure", tmp_path / "spec.json")
        assert result.returncode == 2 and result.stderr.startswith("raw: "), result.stderr
        assert result.stdout == ""
    (tmp_path / "spec.json").write_text("{")
    assert run_cli("measure", tmp_path / "spec.json").returncode == 2


# ngspice

def test_rc_delays_agree_with_ngspice_meas(tmp_path):
    shutil.copy(CASES / "rc.sp", tmp_path)
    output = run_ngspice(tmp_path, "rc.sp")
    printed = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}
    assert {"rise_delay", "fall_delay"} <= set(printed), output

    spec = {"measures": [
        {"name": "rise_delay", "raw": "rc.raw",
         "trig": dict(vector="v(a)", level=0.6, edge="rise"), "targ": dict(vector="v(y)", level=0.6, edge="rise")},
        {"name": "fall_delay", "raw": "rc.raw",
         "trig": dict(vector="v(a)", level=0.6, edge="fall", after=2 * ns),
         "targ": dict(vector="v(y)", level=0.6, edge="fall", after=2 * ns)},
    ]}
    delays = raw.measure(spec, tmp_path)["delays"]
    for name, expected in printed.items():
        assert abs(delays[name] - expected) <= max(0.05e-12, 1e-3 * abs(expected)), (name, delays[name], expected)

    [binary] = raw.read(tmp_path / "rc.raw")
    [ascii] = raw.read(tmp_path / "rc_ascii.raw")
    assert binary.variables == ascii.variables == [("time", "time"), ("v(a)", "voltage"), ("v(y)", "voltage")]
    for name in binary.vectors:
        numpy.testing.assert_allclose(ascii.vectors[name], binary.vectors[name], rtol=1e-15, atol=0)


# windows: a level or current over a time window, for the power-sequence runs
def window_raw(tmp_path):
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    write_ascii(tmp_path / "w.raw", time, {"v(y)": [0.0, 0.5, -0.25, 2.0, 1.0], "i(vvddh)": [0.0, -3e-9, 1e-9, -1e-9, 0.0]})
    return tmp_path


def window_spec(**entry):
    base = dict(name="w", raw="w.raw", vector="v(y)", kind="max", **{"from": 0.5, "to": 2.5})
    base.update(entry)
    return {"measures": [], "windows": [base]}


def test_window_max_and_min_in_both_orders(tmp_path):
    folder = window_raw(tmp_path)
    # from 0.5 to 2.5: the ends interpolate to 0.25 and 0.875, inside are 0.5 and -0.25
    assert raw.measure(window_spec(), folder)["windows"]["w"] == pytest.approx(0.875)
    assert raw.measure(window_spec(kind="min"), folder)["windows"]["w"] == pytest.approx(-0.25)
    # the largest sample inside, when larger than both ends
    assert raw.measure(window_spec(**{"from": 0.5, "to": 1.5}), folder)["windows"]["w"] == pytest.approx(0.5)


def test_window_current_largest_magnitude_is_negative(tmp_path):
    folder = window_raw(tmp_path)
    spec = window_spec(vector="i(vvddh)", kind="min", **{"from": 0.0, "to": 4.0})
    assert raw.measure(spec, folder)["windows"]["w"] == pytest.approx(-3e-9)


def test_window_value_at_the_end(tmp_path):
    folder = window_raw(tmp_path)
    assert raw.measure(window_spec(kind="at", **{"from": 3.5, "to": 3.5}), folder)["windows"]["w"] == pytest.approx(1.5)


def test_window_without_windows_key_gives_no_windows(tmp_path):
    folder = window_raw(tmp_path)
    assert "windows" not in raw.measure({"measures": []}, folder)


@pytest.mark.parametrize("entry, message", [
    (dict(kind="mean"), "kind must be max, min or at"),
    (dict(vector="v(z)"), "has no vector v(z)"),
    (dict(**{"to": 4.5}), "not within the run"),
    (dict(**{"from": 3.0, "to": 2.0}), "not within the run"),
    (dict(**{"from": "0"}), "from is not a number"),
    (dict(extra=1), "unknown key 'extra'"),
])
def test_window_refuses(tmp_path, entry, message):
    folder = window_raw(tmp_path)
    with pytest.raises(raw.RawError, match=re.escape(message)):
        raw.measure(window_spec(**entry), folder)


def test_window_given_twice(tmp_path):
    folder = window_raw(tmp_path)
    spec = window_spec()
    spec["windows"].append(dict(spec["windows"][0]))
    with pytest.raises(raw.RawError, match="given twice"):
        raw.measure(spec, folder)
