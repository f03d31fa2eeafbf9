"""Buffer bench measurement tests."""

import numpy as np
import pytest

from agaris.bench import buffer
from agaris.measure import MeasureError


def differential(duty, cycles=26, period=1e-9, swing=0.6, top=1.8, edge=50e-12, step=5e-12):
    """clk_p and clk_n of a clock whose difference crosses zero at the given duty."""
    corners_t, corners_v = [0.0], [0.0]
    for cycle in range(1, cycles + 1):
        rise = cycle * period
        fall = rise + duty / 100 * period
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [0.0, 1.0, 1.0, 0.0]
    time = np.arange(0.5 * period, (cycles + 1) * period, step)
    positive = np.interp(time, corners_t, corners_v)
    return {"time": time, "v(clk_p)": top - swing + swing * positive, "v(clk_n)": top - swing * positive}


@pytest.mark.parametrize("duty", [45.0, 50.0, 53.5])
def test_duty_known_answer(duty):
    found, swing, frequency = buffer.waveform_figures(differential(duty))
    print(f"duty {duty} read {found:.4f}, swing {swing:.3f}, {frequency / 1e9:.4f} GHz")
    assert found == pytest.approx(duty, abs=0.02)
    assert swing == pytest.approx(0.6, abs=1e-6)
    assert frequency == pytest.approx(1e9, rel=1e-4)


def test_swapped_sides_give_the_complement():
    data = differential(45.0)
    data["v(clk_p)"], data["v(clk_n)"] = data["v(clk_n)"], data["v(clk_p)"]
    found, _, _ = buffer.waveform_figures(data)
    assert found == pytest.approx(55.0, abs=0.02)


def test_half_rate_clock_reads_its_own_frequency():
    _, _, frequency = buffer.waveform_figures(differential(50.0, cycles=26, period=2e-9))
    assert frequency == pytest.approx(0.5e9, rel=1e-4)


def test_too_few_cycles_fail():
    with pytest.raises(MeasureError, match="whole cycles"):
        buffer.waveform_figures(differential(50.0, cycles=6))


def test_missing_column_fails():
    data = differential(50.0)
    del data["v(clk_n)"]
    with pytest.raises(MeasureError, match="clk_n"):
        buffer.waveform_figures(data)


def test_band_table_in_search_order():
    output = "band 8 1.1689E+09\nnbias_v = 0.78\nband 5 1.0223E+09\nband 4 9.766E+08\n"
    assert buffer.band_table(output) == [(8, 1.1689e9), (5, 1.0223e9), (4, 0.9766e9)]


@pytest.mark.parametrize("output", ["", "band 16 1e9\n", "band 3 -1e9\n", "band 3 0\n"])
def test_band_table_refuses_bad_input(output):
    with pytest.raises(MeasureError):
        buffer.band_table(output)
