import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "python" / "stress.py"
CASES = ROOT / "tests" / "cases" / "stress"
NETLIST = CASES / "frl_case_stress.spice"
LEVELDOWN = ROOT / "tests" / "cases" / "kit" / "leveldown_flat.spice"
FIGURE = re.compile(r"(\w+) = (-?\d+\.\d{4})")


def run(*raws, netlist=NETLIST, cell="frl_case_stress", options=()):
    command = [sys.executable, str(SCRIPT), "--netlist", str(netlist), "--cell", cell, *options]
    command += [str(CASES / name) for name in raws]
    result = subprocess.run(command, capture_output=True, text=True)

    # the bench reader takes every line with '=' as a figure and every line with "error" as a failure
    for line in result.stdout.splitlines():
        assert "=" not in line or FIGURE.fullmatch(line), line
        assert "error" not in line.lower(), line
    return result


def figures(result):
    return {match[1]: float(match[2]) for match in map(FIGURE.fullmatch, result.stdout.splitlines()) if match}


def worst_line(result, name):
    lines = [line for line in result.stdout.splitlines() if line.startswith(f"{name} at ")]
    assert len(lines) == 1, result.stdout
    return lines[0]


def cannot_run(result, *words):
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr.startswith("stress: ")
    for word in words:
        assert word in result.stderr
    assert not figures(result)


# transient limit

def test_transient_over_limit_fails_on_first_device():
    result = run("tran_fail.ascii")
    assert result.returncode == 1, result.stderr
    assert figures(result)["lv_transient_max_v"] == 1.66
    line = worst_line(result, "lv_transient_max_v")
    assert " xdut.x1 sg13_lv_pmos d-g in " in line
    assert "tran_fail.ascii, 1.6600 V at 0 ns, over the 1.65 V limit" in line


def test_transient_within_limit_passes_on_last_device():
    result = run("tran_pass.ascii")
    assert result.returncode == 0, result.stderr
    assert figures(result)["lv_transient_max_v"] == 1.64
    line = worst_line(result, "lv_transient_max_v")
    assert " xdut.x3 sg13_lv_nmos d-s in " in line
    assert "tran_pass.ascii, 1.6400 V at 2 ns, within the 1.65 V limit" in line


def test_worst_over_several_files():
    for order in (("tran_fail.ascii", "tran_pass.ascii"), ("tran_pass.ascii", "tran_fail.ascii")):
        result = run(*order)
        assert result.returncode == 1
        assert figures(result)["lv_transient_max_v"] == 1.66
        assert "tran_fail.ascii, 1.6600 V" in worst_line(result, "lv_transient_max_v")


def test_transient_limit_option():
    assert run("tran_fail.ascii", options=("--transient-limit", "1.7")).returncode == 0
    assert run("tran_pass.ascii", options=("--transient-limit", "1.6")).returncode == 1


# DC limit

def test_operating_point_over_limit_fails():
    result = run("tran_pass.ascii", "op_fail.ascii")
    assert result.returncode == 1
    assert figures(result)["lv_dc_max_v"] == 1.33
    line = worst_line(result, "lv_dc_max_v")
    assert " xdut.x3 sg13_lv_nmos d-s in " in line
    assert "op_fail.ascii, 1.3300 V in the operating point, over the 1.32 V limit" in line


def test_operating_point_within_limit_passes():
    result = run("tran_pass.ascii", "op_pass.ascii")
    assert result.returncode == 0, result.stdout
    assert figures(result)["lv_dc_max_v"] == 1.31
    line = worst_line(result, "lv_dc_max_v")
    assert " xdut.x1 sg13_lv_pmos d-g in " in line
    assert "within the 1.32 V limit" in line


def test_dc_sweep_over_limit_fails():
    result = run("tran_pass.ascii", "op_pass.ascii", "dc_sweep.ascii")
    assert result.returncode == 1
    assert figures(result)["lv_dc_max_v"] == 1.33
    line = worst_line(result, "lv_dc_max_v")
    assert " xdut.x1 sg13_lv_pmos d-g in " in line
    assert "dc_sweep.ascii, 1.3300 V at v-sweep 0.6, over" in line
    assert "within the 1.65 V limit" in worst_line(result, "lv_transient_max_v")


def test_dc_limit_option():
    assert run("tran_pass.ascii", "op_fail.ascii", options=("--dc-limit", "1.4")).returncode == 0
    assert run("tran_pass.ascii", "op_pass.ascii", options=("--dc-limit", "1.3")).returncode == 1


def test_no_dc_plot_leaves_dc_figures_out():
    result = run("tran_pass.ascii")
    values = figures(result)
    assert "lv_dc_max_v" not in values
    assert "hv_dc_max_v" not in values
    assert "lv_dc_max_v not measured, no DC plot given" in result.stdout
    assert "hv_dc_max_v not measured, no DC plot given" in result.stdout


# thick oxide

def test_thick_oxide_reported_without_limit():
    result = run("tran_pass.ascii", "op_pass.ascii")
    assert result.returncode == 0
    values = figures(result)
    assert values["hv_transient_max_v"] == 3.6
    assert values["hv_vgs_max_v"] == 3.5
    assert values["hv_dc_max_v"] == 3.3
    assert "hv_transient_max_v at" not in result.stdout


def test_cell_without_thick_oxide():
    result = run("tran_pass.ascii", "op_pass.ascii", netlist=CASES / "thin_only.spice")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["lv_transient_max_v"] == 1.64
    assert " xdut.x3 sg13_lv_nmos d-s in " in worst_line(result, "lv_transient_max_v")
    assert not [name for name in values if name.startswith("hv_")]
    for name in ("hv_transient_max_v", "hv_dc_max_v", "hv_vgs_max_v"):
        assert f"{name} not measured, the cell has no thick-oxide device" in result.stdout


# instance prefix

def test_instance_option():
    result = run("tran_xi1.ascii", options=("--instance", "xi1"))
    assert result.returncode == 0, result.stderr
    assert figures(result)["lv_transient_max_v"] == 1.64
    assert " xi1.x3 sg13_lv_nmos d-s in " in worst_line(result, "lv_transient_max_v")


def test_default_instance_needs_xdut_nets():
    cannot_run(run("tran_xi1.ascii"), "v(xdut.p)")


# the kit's level-down: its resistor and diodes are read and left out

def test_kit_leveldown_schematic():
    result = run("tran_leveldown.ascii", netlist=LEVELDOWN, cell="sg13g2_LevelDown")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["lv_transient_max_v"] == 1.55
    assert values["hv_vgs_max_v"] == 3.6
    assert " xdut.xn_lvinv sg13_lv_nmos d-g in " in worst_line(result, "lv_transient_max_v")
    assert "xsecondprot" not in result.stdout


def test_diode_of_another_kit():
    cannot_run(run("tran_pass.ascii", netlist=CASES / "nokit_diode.spice"), "line 5", "nokit_diode")


def test_resistor_without_substrate():
    cannot_run(run("tran_pass.ascii", netlist=CASES / "short_resistor.spice"), "line 5", "rppd takes 3 nets, not 2")


# checks that cannot run

def test_garbled_netlist():
    cannot_run(run("tran_pass.ascii", netlist=CASES / "garbled.spice"), "line 4")


def test_model_of_another_kit():
    cannot_run(run("tran_pass.ascii", netlist=CASES / "nokit.spice"), "line 3", "nokit_pmos")


def test_missing_subckt():
    cannot_run(run("tran_pass.ascii", cell="frl_case_absent"), "frl_case_absent")


def test_missing_netlist():
    cannot_run(run("tran_pass.ascii", netlist=CASES / "absent.spice"), "absent.spice")


def test_netlist_without_transistor():
    cannot_run(run("tran_pass.ascii", netlist=CASES / "no_transistor.spice"), "no transistor")


def test_raw_file_missing_a_net():
    cannot_run(run("missing_net.ascii"), "v(xdut.q)")


def test_missing_raw_file():
    cannot_run(run("tran_pass.ascii", "absent.ascii"), "absent.ascii")


def test_raw_file_without_plot():
    cannot_run(run("tran_pass.ascii", "empty.ascii"), "empty.ascii")


def test_no_transient_plot():
    cannot_run(run("op_pass.ascii"), "transient")


@pytest.mark.parametrize("limit", ["0", "-1", "nan", "volts"])
def test_bad_limit(limit):
    result = run("tran_pass.ascii", options=("--transient-limit", limit))
    assert result.returncode == 2
    assert result.stderr.startswith("usage: ") or "stress: " in result.stderr
