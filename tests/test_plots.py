import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
sys.path.insert(0, str(ROOT / "python"))

import plots  # noqa: E402

PNG = b"\x89PNG\r\n\x1a\n"
ps = 1e-12


def fails(arguments, capsys, message):
    assert plots.main([str(argument) for argument in arguments]) == 2
    error = capsys.readouterr().err
    assert error.startswith("plots: ") and message in error, error


def edited(tmp_path, old, new):
    text = (CASES / "front.csv").read_text()
    assert old in text
    (tmp_path / "edited.csv").write_text(text.replace(old, new, 1))
    return tmp_path / "edited.csv"


# front

def test_front_writes_a_png(tmp_path):
    out = tmp_path / "front.png"
    assert plots.main(["front", str(CASES / "front.csv"), str(out), "frl_lsup_dcvs"]) == 0
    assert out.read_bytes().startswith(PNG)


def test_front_reads_the_kit_and_the_selected_set():
    rows = plots.read_figures(CASES / "front.csv")
    assert [row["set"] for row in rows if row["rank"] == 1] == ["base-01"]
    assert [row["set"] for row in rows if row["kit"]] == ["kit"]
    assert [row["gated"] for row in rows] == [True, True, False, False]


def test_front_refuses_a_missing_column(tmp_path, capsys):
    text = (CASES / "front.csv").read_text().splitlines()
    header = text[1].split(",")
    drop = header.index("energy_fj")
    lines = [text[0]] + [",".join(field for index, field in enumerate(line.split(",")) if index != drop)
                         for line in text[1:]]
    (tmp_path / "short.csv").write_text("\n".join(lines) + "\n")
    fails(["front", tmp_path / "short.csv", tmp_path / "front.png", "frl_lsup_dcvs"], capsys,
          "has no column energy_fj")
    assert not (tmp_path / "front.png").exists()


def test_front_refuses_a_garbled_number(tmp_path, capsys):
    csv = edited(tmp_path, "402.540", "4O2.540")
    fails(["front", csv, tmp_path / "front.png", "frl_lsup_dcvs"], capsys, "line 4: energy_fj is not a number")
    assert not (tmp_path / "front.png").exists()


def test_front_refuses_a_missing_file(tmp_path, capsys):
    fails(["front", tmp_path / "absent.csv", tmp_path / "front.png", "frl_lsup_dcvs"], capsys, "cannot be read")


# edges and jitter

def ripple_case(path, rise_delays, fall_delays, supply=None, dropped=()):
    # A ramps in 125 ps and Y in 200 ps, so each delay is the gap between ramps plus 37.5 ps
    a_points = [(0.0, 0.0)]
    y_points = [(0.0, 0.0)]
    for index, (rise, fall) in enumerate(zip(rise_delays, fall_delays)):
        start = plots.START + (plots.SETTLE + index) * plots.PERIOD
        half = start + plots.PERIOD / 2
        a_points += [(start, 0.0), (start + 125 * ps, 1.2), (half, 1.2), (half + 125 * ps, 0.0)]
        y_points += [(start + rise, 0.0), (start + rise + 200 * ps, 3.3),
                     (half + fall, 3.3), (half + fall + 200 * ps, 0.0)]
    moments = [moment for moment, _ in a_points + y_points]

    # a supply given as a function of time is sampled every 100 ps and at each crossing of A and Y,
    # so interpolating it at a crossing returns the function's own value
    if supply is not None:
        moments += list(numpy.arange(0.0, y_points[-1][0], 100 * ps))
        for points in (a_points, y_points):
            moments += [(first[0] + second[0]) / 2 for first, second in zip(points, points[1:])
                        if first[1] != second[1]]
    time = numpy.unique(moments)
    columns = {
        "time": time,
        "v(a)": numpy.interp(time, *zip(*a_points)),
        "v(y)": numpy.interp(time, *zip(*y_points)),
        "v(vddl)": numpy.full(len(time), 1.2),
        "v(vddh)": numpy.full(len(time), 3.3) if supply is None else supply(time),
        "v(xdut.h_n)": 3.3 - numpy.interp(time, *zip(*y_points)),
    }
    columns = {name: values for name, values in columns.items() if name not in dropped}
    header = ["Title: ripple case", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(columns)}", f"No. Points: {len(time)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(columns)]
    header.append("Binary:")
    table = numpy.column_stack(list(columns.values())).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + table.tobytes())


def test_peak_to_peak_of_a_ripple_case(tmp_path, capsys):
    # tests/cases/raw holds no run with 32 edge pairs, so the case is made here with known delays
    steps = numpy.arange(plots.COUNT)
    rise_delays = 500 * ps + 20 * ps * numpy.sin(steps * 2.4)
    fall_delays = 520 * ps + 3 * ps * numpy.cos(steps * 2.4)
    ripple_case(tmp_path / "ripple.raw", rise_delays, fall_delays)

    found = plots.delays(plots.transient(tmp_path / "ripple.raw"), "frl_lsup_dcvs", "ripple.raw")
    for edge, expected in (("rise", rise_delays), ("fall", fall_delays)):
        assert len(found[edge]) == plots.COUNT
        assert numpy.allclose(found[edge], expected + 37.5 * ps, rtol=0, atol=1e-6 * ps)
        assert abs(plots.spread(found[edge]) - numpy.ptp(expected)) <= 1e-6 * ps

    edges, histogram = tmp_path / "edges.png", tmp_path / "jitter.png"
    assert plots.main(["edges", str(tmp_path / "ripple.raw"), str(edges), str(histogram), "frl_lsup_dcvs"]) == 0
    printed = capsys.readouterr().out
    assert f"tplh_peak_to_peak_ps = {numpy.ptp(rise_delays) / ps:.3f}" in printed
    assert f"tphl_peak_to_peak_ps = {numpy.ptp(fall_delays) / ps:.3f}" in printed
    assert edges.read_bytes().startswith(PNG) and histogram.read_bytes().startswith(PNG)


def test_edges_refuses_a_file_without_rails(tmp_path, capsys):
    fails(["edges", ROOT / "tests" / "cases" / "raw" / "ramp.ascii", tmp_path / "edges.png",
           tmp_path / "jitter.png", "frl_lsup_dcvs"], capsys, "has no vector v(vddl)")
    assert not (tmp_path / "edges.png").exists()


def test_edges_refuses_a_missing_edge(tmp_path, capsys):
    delays = numpy.full(plots.COUNT - 1, 500 * ps)
    ripple_case(tmp_path / "short.raw", delays, delays)
    fails(["edges", tmp_path / "short.raw", tmp_path / "edges.png", tmp_path / "jitter.png", "frl_lsup_dcvs"],
          capsys, "edge 35 rise")


# delay against VDDH under ripple

def sine(time):
    return 3.3 + 0.165 * numpy.sin(2 * numpy.pi * 615.5e6 * time)


def follows_y(base, slope):
    # the delay depends on VDDH at Y's own crossing, so it is solved by iteration, which converges
    # because slope times the ripple's steepest rate is far below one
    a_times = plots.START + (plots.SETTLE + numpy.arange(plots.COUNT)) * plots.PERIOD + 62.5 * ps
    found = {}
    for edge, shift in (("rise", 0.0), ("fall", plots.PERIOD / 2)):
        delays = numpy.full(plots.COUNT, base)
        for _ in range(40):
            delays = base + slope * (sine(a_times + shift + delays) - 3.3)
        found[edge] = delays
    return found


def test_ripple_fits_the_delay_against_vddh_at_y(tmp_path, capsys):
    found = follows_y(500 * ps, -100 * ps)
    ripple_case(tmp_path / "ripple_n24.raw", found["rise"] - 37.5 * ps, found["fall"] - 37.5 * ps, sine)

    run = plots.ripple_run(tmp_path / "ripple_n24.raw", "frl_lsup_dcvs")
    assert abs(run["frequency"] - 615.5e6) < 0.5e6
    for edge in ("rise", "fall"):
        assert numpy.allclose(run[edge]["delay"], found[edge] / ps, rtol=0, atol=1e-3)
        line = run[edge]["fit_y"]
        assert abs(line["slope"] + 100) < 1 and abs(line["r"]) > 0.99

    out = tmp_path / "ripple.png"
    assert plots.main(["ripple", str(out), "frl_lsup_dcvs", str(tmp_path / "ripple_n24.raw")]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in printed] == ["ripple_n24.raw rise", "ripple_n24.raw fall"]
    assert all("at Y: r -1.000 slope -100 ps/V" in line for line in printed), printed
    assert out.read_bytes().startswith(PNG)


def test_ripple_refuses_a_constant_vddh(tmp_path, capsys):
    steps = numpy.arange(plots.COUNT)
    ripple_case(tmp_path / "static.raw", 500 * ps + 5 * ps * numpy.sin(steps), numpy.full(plots.COUNT, 520 * ps))
    fails(["ripple", tmp_path / "ripple.png", "frl_lsup_dcvs", tmp_path / "static.raw"], capsys,
          "rise, VDDH at A's crossing: VDDH spans 0 V, too little to fit a line")
    assert not (tmp_path / "ripple.png").exists()


def test_ripple_fit_refuses_equal_delays():
    supply = sine(numpy.arange(plots.COUNT) * 40e-9)
    with pytest.raises(plots.PlotError, match="every delay is equal"):
        plots.fit(supply, numpy.full(plots.COUNT, 500.0), "case")


def test_ripple_refuses_a_file_without_vddh(tmp_path, capsys):
    found = follows_y(500 * ps, -100 * ps)
    ripple_case(tmp_path / "ripple.raw", found["rise"], found["fall"], sine, dropped=("v(vddh)",))
    fails(["ripple", tmp_path / "ripple.png", "frl_lsup_dcvs", tmp_path / "ripple.raw"], capsys,
          "has no vector v(vddh)")


def test_ripple_refuses_a_missing_file_or_edge(tmp_path, capsys):
    found = follows_y(500 * ps, -100 * ps)
    ripple_case(tmp_path / "ripple.raw", found["rise"], found["fall"], sine)
    ripple_case(tmp_path / "short.raw", found["rise"][:-1], found["fall"][:-1], sine)
    fails(["ripple", tmp_path / "ripple.png", "frl_lsup_dcvs", tmp_path / "ripple.raw", tmp_path / "absent.raw"],
          capsys, "absent.raw: cannot be read")
    fails(["ripple", tmp_path / "ripple.png", "frl_lsup_dcvs", tmp_path / "short.raw"], capsys, "edge 35 rise")
    assert not (tmp_path / "ripple.png").exists()
