import csv
import math

import numpy as np
import pytest

from agaris import measure, ripple

PERIOD = 1e-9


def edge_train(count=2000, amplitude=10e-12, offset=0.37e-9, ripple_hz=1e6):
    slots = np.arange(count)
    return offset + slots * PERIOD + amplitude * np.sin(2 * math.pi * ripple_hz * slots * PERIOD + 0.4)


def test_grid_fit_reads_a_known_peak_to_peak():
    print("grid fit: a 1 MHz sine of 10 ps and 25 ps amplitude on a 1 GHz edge train")
    for amplitude in (10e-12, 25e-12):
        pp, count = ripple.peak_to_peak(edge_train(amplitude=amplitude), PERIOD, 0.0, 2e-6)
        assert pp == pytest.approx(2 * amplitude, rel=1e-3)
        assert count == 2000


def test_grid_fit_removes_the_phase_but_not_a_frequency_error():
    print("grid fit: a fixed offset is fitted away, a slow clock is not")
    edges = edge_train(amplitude=0.0, offset=0.45e-9)
    assert ripple.peak_to_peak(edges, PERIOD, 0.0, 2e-6)[0] == pytest.approx(0.0, abs=1e-18)
    slow = np.arange(1000) * PERIOD * (1 + 1e-5)
    assert ripple.peak_to_peak(slow, PERIOD, 0.0, 1.1e-6)[0] == pytest.approx(999 * 1e-14, rel=1e-6)


def test_grid_fit_centres_the_deviation():
    deviation = ripple.grid_deviation(edge_train(amplitude=5e-12), PERIOD)
    assert float(np.mean(deviation)) == pytest.approx(0.0, abs=1e-18)
    assert float(deviation.max()) == pytest.approx(5e-12, rel=0.05)


def test_grid_fit_keeps_the_window():
    edges = edge_train(amplitude=0.0)
    edges[1500:] += 30e-12
    assert ripple.peak_to_peak(edges, PERIOD, 0.0, 1.2e-6)[0] == pytest.approx(0.0, abs=1e-18)
    assert ripple.peak_to_peak(edges, PERIOD, 0.0, 2e-6)[0] == pytest.approx(30e-12, rel=1e-6)


@pytest.mark.parametrize("edit", ["drop", "double", "few", "nan", "backwards"])
def test_grid_fit_refuses_broken_edge_trains(edit):
    edges = edge_train(count=200)
    if edit == "drop":
        edges = np.delete(edges, 100)
    elif edit == "double":
        edges = np.insert(edges, 100, edges[100] + 0.4e-9)
    elif edit == "few":
        edges = edges[:2]
    elif edit == "nan":
        edges[5] = float("nan")
    else:
        edges = edges[::-1]
    with pytest.raises(measure.MeasureError):
        ripple.grid_deviation(edges, PERIOD)


def test_window_with_too_few_edges_fails():
    with pytest.raises(measure.MeasureError):
        ripple.peak_to_peak(edge_train(count=500), PERIOD, 0.0, 2e-6)


def test_ripple_amplitude_reads_the_supply():
    time = np.linspace(0, 2e-6, 4001)
    data = {"time": time, "v(vdd)": 1.8 + 18e-3 * np.sin(2 * math.pi * 1e6 * time)}
    assert ripple.ripple_amplitude(data, 0.0, 2e-6) == pytest.approx(18e-3, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        ripple.ripple_amplitude(data, 3e-6, 4e-6)


def row(name, rail="vdd", pp="1"):
    return {"run": name, "rail": rail, "corner": "tt", "ripple_mv": "18", "pp_ps": pp, "sine_pp_ps": pp, "window": "w",
            "edges": "2000", "cpu_s": "1", "commit": "abc"}


def test_record_replaces_only_the_same_run(tmp_path):
    path = tmp_path / "ripple.csv"
    ripple.record(path, [row("ripple"), row("control")])
    ripple.record(path, [row("ripple", pp="2"), row("ripple", rail="ring_reg")])
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    assert [(item["run"], item["rail"], item["pp_ps"]) for item in rows] == [
        ("control", "vdd", "1"), ("ripple", "vdd", "2"), ("ripple", "ring_reg", "1")]


def test_record_refuses_a_foreign_file(tmp_path):
    path = tmp_path / "ripple.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(measure.MeasureError):
        ripple.record(path, [row("ripple")])
    assert path.read_text() == "a,b\n1,2\n"


def test_bad_ripple_is_refused(capsys):
    for value in ("0", "-0.01", "nan", "1"):
        with pytest.raises(SystemExit):
            ripple.main(["--ripple", value])


def write_run(folder, onset=1e-6, stop=3.6e-6, alters=1, amplitude=18e-3, wobble=7e-12):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"alter @vdd[sin] = [ 1.8 {amplitude} 1e6 {onset} 0 0 ]"] * alters
    (folder / "ripple.log").write_text("\n".join(["ngspice 1 -> run"] + lines) + "\n")
    time = np.arange(0.0, stop, 25e-12)
    edge = time - wobble * np.sin(2 * math.pi * 1e6 * time)
    clk = np.sin(2 * math.pi * 1e9 * edge)
    supply = 1.8 + np.where(time >= onset, amplitude * np.sin(2 * math.pi * 1e6 * (time - onset)), 0.0)
    rows = np.column_stack([time, clk, -clk, supply])
    header = "time v(clk_p) v(clk_n) v(vdd)"
    np.savetxt(folder / "ripple.txt", rows, header=header, comments="")


def test_a_finished_run_is_measured_from_its_record(tmp_path):
    print("finished run: 7 ps of 1 MHz wobble on the output reads 14 ps peak to peak")
    write_run(tmp_path / "run")
    figures = ripple.measure_run(tmp_path / "run", 18e-3, 1e-9)
    assert figures["pp_ps"] == pytest.approx(14.0, rel=0.01)
    assert figures["sine_pp_ps"] == pytest.approx(14.0, rel=0.01)
    assert figures["window"][0] == pytest.approx(1e-6 + ripple.SETTLE)
    write_run(tmp_path / "wide", wobble=20e-12)
    assert ripple.measure_run(tmp_path / "wide", 18e-3, 1e-9)["pp_ps"] == pytest.approx(40.0, rel=0.01)


@pytest.mark.parametrize("fault", ["two alters", "short record", "wrong ripple", "no log"])
def test_a_broken_run_fails(tmp_path, fault):
    folder = tmp_path / "run"
    if fault == "two alters":
        write_run(folder, alters=2)
    elif fault == "short record":
        write_run(folder, stop=2.5e-6)
    elif fault == "wrong ripple":
        write_run(folder, amplitude=9e-3)
    else:
        write_run(folder)
        (folder / "ripple.log").unlink()
    with pytest.raises(measure.MeasureError):
        ripple.measure_run(folder, 18e-3, 1e-9)


def test_sine_part_leaves_other_deviation_out():
    print("sine part: 10 ps at 1 MHz beside 30 ps at 62.5 MHz reads 20 ps")
    slots = np.arange(2000)
    edges = slots * PERIOD + 10e-12 * np.sin(2 * math.pi * 1e6 * slots * PERIOD)
    assert ripple.sine_part(edges, PERIOD) == pytest.approx(20e-12, rel=1e-3)
    edges = edges + 15e-12 * np.sin(2 * math.pi * 62.5e6 * slots * PERIOD)
    assert ripple.sine_part(edges, PERIOD) == pytest.approx(20e-12, rel=0.02)
    assert ripple.peak_to_peak(edges, PERIOD, 0.0, 2e-6)[0] > 45e-12
