"""The strip's kit cells as the kit ships them: each kit cell that the written GDS holds
equals the kit's own, shape for shape on every layer, down its hierarchy."""

import os
import pathlib
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_GDS = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_io" / "gds" / "sg13g2_io.gds"
SLICES = ["frl_lsup_dcvs", "frl_lsup_slc", "frl_lsdn", "frl_lsup_idcvs", "frl_lsup_dlim", "frl_lsup_slc_iso",
          "frl_lsup_dcvs_x4", "frl_slice_guard", "frl_slice_fill"]


@pytest.fixture(scope="module")
def strip_gds(tmp_path_factory):
    tree = tmp_path_factory.mktemp("strip")
    for part in ("frlevel", "tcl", "python", "template", "corners.tcl", "cells"):
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, tree / part)
        else:
            shutil.copy(source, tree / part)
    for cell in SLICES + ["frl_strip"]:
        result = subprocess.run(["tclsh", str(tree / "frlevel"), "build", cell], cwd=tree,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    return tree / "build" / "gds" / "frl_strip.gds"


def differences(ours, theirs, name):
    """Layers on which a cell of one layout differs from the same cell of another."""
    mine = ours.cell(name)
    kit = theirs.cell(name)
    found = []
    pairs = {(info.layer, info.datatype) for layout in (ours, theirs) for info in layout.layer_infos()}
    for layer, datatype in sorted(pairs):
        regions = []
        for layout, cell in ((ours, mine), (theirs, kit)):
            index = layout.find_layer(layer, datatype)
            regions.append(db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)))
        if not (regions[0] ^ regions[1]).is_empty():
            found.append((layer, datatype))
    return found


def test_kit_cells_equal_the_kits(strip_gds):
    ours = db.Layout()
    ours.read(str(strip_gds))
    theirs = db.Layout()
    theirs.read(str(KIT_GDS))
    kit_names = {cell.name for cell in theirs.each_cell()}
    checked = [cell.name for cell in ours.each_cell() if cell.name in kit_names]
    assert {"sg13g2_IOPadIn", "sg13g2_IOPadOut4mA", "sg13g2_Filler2000"} <= set(checked)
    assert {name: differences(ours, theirs, name) for name in checked} == {name: [] for name in checked}


def test_a_changed_kit_cell_is_found(strip_gds, tmp_path):
    layout = db.Layout()
    layout.read(str(strip_gds))
    cell = layout.cell("sg13g2_Filler2000")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    changed = tmp_path / "changed.gds"
    layout.write(str(changed))
    ours = db.Layout()
    ours.read(str(changed))
    theirs = db.Layout()
    theirs.read(str(KIT_GDS))
    assert differences(ours, theirs, "sg13g2_Filler2000") == [(8, 0)]


def test_guard_bands_on_their_rails_in_the_strip(strip_gds):
    result = subprocess.run([sys.executable, str(ROOT / "python" / "bands.py"), str(strip_gds), "frl_slice_guard", "10",
                             str(KIT_GDS), "sg13g2_IOPadIn", "--top", "frl_strip"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "every band of 2 placed frl_slice_guard on VDDH or IOVSS in frl_strip" in result.stdout
