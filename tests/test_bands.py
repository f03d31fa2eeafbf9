"""Recorded band table of make bands."""

import csv

import numpy as np
import pytest

from agaris import bands, spice
from agaris.bands import BandsError
from agaris.bench import vco


def run_folder(folder, offsets=(-0.4, 0.0, 0.4), count=16, ring="build/pex/vco.spice", seconds=412.0):
    """A vco bench --table run folder whose band b runs at (0.5 + 0.05 b)(1 + offset) GHz."""
    folder.mkdir(parents=True)
    rows = [[band] + [(0.5 + 0.05 * band) * (1 + offset) * 1e9 for offset in offsets] for band in range(count)]
    header = "band, then frequency in Hz at vi - vmid = " + ", ".join(f"{offset:+.2f} V" for offset in offsets)
    if ring:
        header += f"\nring: {ring}"
    np.savetxt(folder / "bands.csv", np.array(rows), delimiter=",", header=header)
    (folder / "figures.txt").write_text(f"margin_750_pct = 19.7\nwall_seconds = {seconds}\n")
    return folder


def test_columns_follow_the_offsets_in_either_order(tmp_path):
    for name, offsets in (("rising", (-0.4, 0.0, 0.4)), ("falling", (0.4, 0.0, -0.4))):
        run = bands.read_run(run_folder(tmp_path / name, offsets))
        assert run["rows"][2] == pytest.approx({"band": 2, "f_low_ghz": 0.36, "f_mid_ghz": 0.6, "f_high_ghz": 0.84})
        assert run["netlist"] == "build/pex/vco.spice"
        assert run["seconds"] == 412.0


def test_recorded_csv_and_page(tmp_path):
    for corner in ("tt", "ss", "ff"):
        run_folder(tmp_path / "runs" / corner)
    table, page = tmp_path / "bands.csv", tmp_path / "bands.md"
    bands.main([str(tmp_path / "runs"), "--run", "make bands at abc1234", "--csv", str(table), "--doc", str(page)])
    with table.open() as handle:
        records = list(csv.DictReader(handle))
    assert len(records) == 48
    assert records[16] == {"corner": "ss", "band": "0", "f_low_ghz": "0.3000", "f_mid_ghz": "0.5000",
                           "f_high_ghz": "0.7000", "netlist": "build/pex/vco.spice", "run": "make bands at abc1234"}
    text = page.read_text()
    assert "make bands at abc1234" in text
    assert "| 15 | 0.750, 1.250, 1.750 | 0.750, 1.250, 1.750 | 0.750, 1.250, 1.750 |" in text
    assert "| tt | 0.300 to 1.750 GHz | none | build/pex/vco.spice | 6.9 min |" in text


def test_union_finds_a_gap():
    rows = [{"f_low_ghz": 0.3, "f_high_ghz": 0.6}, {"f_low_ghz": 0.7, "f_high_ghz": 0.9},
            {"f_low_ghz": 0.5, "f_high_ghz": 0.65}]
    assert bands.union(rows) == (0.3, 0.9, [(0.65, 0.7)])


@pytest.mark.parametrize("change, message", [
    ({"count": 15}, "expected 16 bands"),
    ({"ring": ""}, "no offset or ring line"),
    ({"offsets": (-0.4, 0.4)}, "three or more offsets"),
    ({"offsets": (-0.4, -0.2, 0.4)}, "no column at vi = vmid"),
])
def test_garbled_runs_fail(tmp_path, change, message):
    with pytest.raises(BandsError, match=message):
        bands.read_run(run_folder(tmp_path / "run", **change))


def test_missing_files_fail(tmp_path):
    with pytest.raises(BandsError, match="no band table"):
        bands.read_run(tmp_path)
    folder = run_folder(tmp_path / "run")
    (folder / "figures.txt").unlink()
    with pytest.raises(BandsError, match="no printed figures"):
        bands.read_run(folder)
    (folder / "figures.txt").write_text("margin_750_pct = 19.7\n")
    with pytest.raises(BandsError, match="no wall_seconds"):
        bands.read_run(folder)
    (folder / "bands.csv").write_text((folder / "bands.csv").read_text().replace("e+08", "x", 1))
    with pytest.raises(BandsError, match="unreadable table"):
        bands.read_run(folder)


def test_table_header_names_the_ring_netlist():
    outside = spice.Context("tt", "", "", False)
    assert vco.ring_netlist(outside, extracted=True) == "build/pex/vco.spice"
    assert vco.ring_netlist(outside, extracted=False) == "circuits/vco.sp"
