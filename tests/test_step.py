import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELL = "frl_lsup_dcvs"

# the ripple run's figures move by less than this when the maximum step is halved
BOUND_PS = 0.5

CONFIG = """include = "signoff/frlevel.limits.toml"
[library]
cells = ["{cell}"]
layout = "build/gds/{{cell}}.gds"
schematic = "cells/{{cell}}/{{cell}}.cdl"
lef = ["build/lef/{{cell}}.lef"]
row = false
joined = ["VDDL", "VDDH", "VSS", "IOVSS"]
bias = {{VDDL = "vdd", VDDH = "vddh", IOVSS = "0"}}
"""


def run(command, folder):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, f"{' '.join(command)} failed:\n{done.stdout}\n{done.stderr}"
    return done.stdout


@pytest.fixture(scope="module")
def workspace(tmp_path_factory):
    folder = tmp_path_factory.mktemp("workspace")
    for part in ("frlevel", "tcl", "python", "template", "corners.tcl"):
        source = ROOT / part
        (shutil.copytree if source.is_dir() else shutil.copy)(source, folder / part)
    shutil.copytree(ROOT / "cells" / CELL, folder / "cells" / CELL)
    (folder / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "frlevel.limits.toml", folder / "signoff")
    (folder / "signoff" / "case.toml").write_text(CONFIG.format(cell=CELL))
    run(["./frlevel", "build", CELL], folder)
    run(["signoff", "extract", "signoff/case.toml", CELL], folder)
    return folder


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# 10 ps itself stops ngspice 45 with "timestep too small" at the breakpoint of the
# second falling edge (61 ns), so the half step is 9.99 ps
@pytest.fixture(scope="module")
def halved(workspace):
    runs = {}
    for step in ("20", "9.99"):
        command = ["./frlevel", "bench", CELL, "-corner", "tt", "-only", "ripple", "-step", step,
                   "-dir", str(workspace / "build" / f"step_{step}")]
        runs[step] = subprocess.Popen(command, cwd=workspace, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                      text=True, env=os.environ | {"PDK": "ihp-sg13g2"})
    found = {}
    for step, process in runs.items():
        output = process.communicate()[0]
        assert process.returncode == 0, output
        found[step] = figures(output)
    return found


def changes(found, names):
    return {name: abs(found["20"][name] - found["9.99"][name]) for name in names}


def test_half_step(halved):
    moved = changes(halved, ("jitter_rise_ps", "jitter_fall_ps"))
    assert max(moved.values()) <= BOUND_PS, moved
    assert halved["20"]["jitter_rise_ps"] > 10 * BOUND_PS, "the ripple moved tpLH too little for the bound to mean much"
    for step in halved:
        assert halved[step]["meas_numpy_excess"] <= 1


# a listed miss (signoff/pending, frlevel:find:bench_step_mean): the mean tpHL under
# ripple of frl_lsup_dcvs moves by 1.67 ps at tt when the step is halved
@pytest.mark.xfail(strict=True, reason="the mean tpHL under ripple moves by more than 0.5 ps when the step is halved")
def test_half_step_means(halved):
    moved = changes(halved, ("jitter_tplh_mean_ps", "jitter_tphl_mean_ps"))
    assert max(moved.values()) <= BOUND_PS, moved
