"""Lock plot's ring source, from a loop bench run folder."""

import shutil
from pathlib import Path

import pytest

from agaris import measure, plots, spice

CASES = Path(__file__).parent / "cases"


def run_folder(tmp_path, netlist):
    """A loop bench folder with a phase record and a deck built on the given cells."""
    folder = tmp_path / "loop_tt"
    folder.mkdir()
    shutil.copy(CASES / "loop_tt_phase_error.txt", folder / "phase_error.txt")
    context = spice.Context("tt", "* corner tt\n.temp 25\n", netlist, False)
    (folder / "loop.sp").write_text(spice.compose(context, "vdd vdd 0 1.8\n.end\n"))
    return folder


def cells(ring):
    return "".join(f".include {path}\n" for path in spice.cell_files() if path.name != "vco.sp") + f".include {ring}\n"


def test_lock_title_names_the_extracted_ring(tmp_path):
    print("reading the ring's view from a run on a flat ring")
    flat = tmp_path / "vco.spice"
    flat.write_text(".subckt vco vi vp band3 band2 band1 band0 nbias_vco ck_p ck_n dv_p dv_n vdd_ring vss\n.ends vco\n")
    folder = run_folder(tmp_path, cells(flat))
    assert plots.ring_source(folder) == "schematic with the extracted ring"
    plots.lock(folder, tmp_path / "lock.png")
    assert (tmp_path / "lock.png").stat().st_size > 0


def test_lock_title_names_the_schematic(tmp_path):
    print("reading the ring's view from a run on the schematic")
    assert plots.ring_source(run_folder(tmp_path, cells(spice.RING))) == "schematic"


def test_lock_plot_needs_the_deck(tmp_path):
    print("refusing a run folder without its deck or its ring")
    folder = run_folder(tmp_path, cells(spice.RING))
    (folder / "loop.sp").unlink()
    with pytest.raises(measure.MeasureError):
        plots.lock(folder, tmp_path / "lock.png")
    (folder / "loop.sp").write_text("title\n.end\n")
    with pytest.raises(spice.SimulationError):
        plots.lock(folder, tmp_path / "lock.png")
    assert not (tmp_path / "lock.png").exists()
