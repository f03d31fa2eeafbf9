"""The band search followed through the divider chain's counts, its records and the logic's own run."""

import threading

import pytest

from agaris import chain

GHZ = 1e9


def table_runner(table, wrong=()):
    """A stand-in for the deck: ring rates from a table of (band, level) in GHz, wrong points give no fb."""
    def run(crossing, band, level, n):
        ring = table[band][level] * GHZ
        counts = (band, level) not in wrong
        figures = {"ring_mhz": ring / 1e6, "counted_ns": 80.0, "counts": 1.0 if counts else 0.0,
                   "fb_edges": 0.0 if not counts else 80e-9 * ring / n, "tap_swing_mv": 150.0,
                   "div2_swing_mv": 150.0, "vi_offset_mv": 0.0, "fb_cycles": 4.0 if counts else 0.0,
                   "ring_cycles_least": float(n) if counts else 0.0, "ring_cycles_most": float(n) if counts else 0.0}
        return figures
    return run


def straight_table(bottom=0.6, step=1.06, spread=0.1):
    """vmid, vpre_lo, vpre_hi rates of 16 bands that tune spread up and down about their vmid point."""
    return {band: (bottom * step ** band, bottom * step ** band * (1 - spread), bottom * step ** band * (1 + spread))
            for band in range(16)}


def searches(table, wrong=()):
    points = chain.Points("test", threading.BoundedSemaphore(1), runner=table_runner(table, wrong))
    return points, {n: chain.Search(n, points).run() for n in chain.RATES}


def test_a_chain_that_counts_right_takes_the_band_nearest_the_target():
    print("following the search through straight bands 6 % apart")
    _, found = searches(straight_table())
    for n, search in found.items():
        assert len(search.outcomes) == 1
        outcome = search.outcomes[0]
        target = n * 62.5e6 / GHZ
        table = straight_table()
        nearest = min(range(16), key=lambda band: abs(table[band][0] - target))
        assert abs(outcome.band - nearest) <= 1
        assert not outcome.cal_fail
        # the gain counts straddle the target's 192
        assert outcome.gain_lo < 192 < outcome.gain_hi
        # three trial bands at vmid and vpre_hi, the near state's pair, the taken band at vpre_lo
        assert (8, 0) in search.visited and (8, 2) in search.visited
        assert (outcome.band, 1) in search.visited and (outcome.band, 0) in search.visited


def test_a_top_band_without_feedback_edges_at_vpre_hi_ends_in_cal_fail():
    print("band 15 at vpre_hi gives no fb edge, as div2 did cold")
    table = {band: (0.5 + 0.03 * band, 0.45 + 0.03 * band, 0.55 + 0.03 * band) for band in range(14)}
    table[14] = (0.90, 0.83, 0.98)
    table[15] = (1.02, 0.904, 1.18)
    _, found = searches(table, wrong={(15, 2)})
    outcome = found[16].outcomes[0]
    assert outcome.band == 15 and outcome.cal_fail
    assert outcome.gain_hi == 0
    _, found = searches(table)
    assert [(o.band, o.cal_fail) for o in found[16].outcomes] == [(15, False)]


def test_a_count_within_one_of_a_threshold_is_followed_both_ways():
    print("band 8 reads 32.4 at N = 16, which may count 32 or 33")
    table = straight_table()
    # (12 vmid + 4 vpre_hi) cycles read 2 * 16 * f / 1 GHz at N = 16
    rate = 32.4 / 32
    table[8] = (rate, rate * 0.9, rate)
    _, found = searches(table)
    search = found[16]
    assert (4, 0) in search.visited and (12, 0) in search.visited


def test_records_keep_earlier_runs_and_replace_a_rerun(tmp_path):
    old = [{"crossing": "ss_cold", "run": "aaa", "x": "1"}, {"crossing": "ss_cold", "run": "bbb", "x": "2"}]
    new = [{"crossing": "ss_cold", "run": "bbb", "x": "3"}]
    kept = chain.merged(old, new)
    assert [record["x"] for record in kept] == ["1", "3"]


def test_the_report_names_each_run_and_its_cpu_time():
    points = [{"crossing": "ss_cold", "band": "15", "level": "vpre_hi", "n": "16", "visited": "near", "ring_mhz": "1180",
               "tap_swing_mv": "143", "div2_swing_mv": "130", "vi_offset_mv": "180", "fb_cycles": "0",
               "ring_cycles_least": "0", "ring_cycles_most": "0", "counts": "no", "run": "aaa"}]
    outcomes = [{"crossing": "ss_cold", "n": "16", "band": "15", "cal_fail": "yes", "gain_lo": "173", "gain_hi": "0",
                 "other_outcomes": "", "points": "9", "wrong_points": "15/vpre_hi", "logic": "band 15 cal_fail",
                 "verdict": "miss", "run": "aaa"}]
    text = chain.report(points, outcomes, [{"run": "aaa", "crossings": "ss_cold", "cpu_s": "600", "wall_s": "300"}])
    assert "## Run at aaa" in text and "0 of 1 searches pass" in text
    assert "| ss_cold | 15 | vpre_hi | 16 | near | 1180 | 143 | 130 | 0 | none |" in text
    assert "10.0 CPU-minutes in 1 invocation " in text
    assert "was not recorded" in chain.report(points, outcomes)


def test_a_garbled_record_file_is_refused(tmp_path):
    path = tmp_path / "chain.csv"
    path.write_text("crossing,band\nss_cold,15\n")
    with pytest.raises(chain.ChainError, match="header"):
        chain.read_records(path, chain.POINT_COLUMNS)
    path.write_text(",".join(chain.POINT_COLUMNS) + "\nss_cold,15\n")
    with pytest.raises(chain.ChainError, match="fields"):
        chain.read_records(path, chain.POINT_COLUMNS)


def test_bad_arguments_are_refused():
    with pytest.raises(SystemExit, match="--jobs"):
        chain.main(["--jobs", "0"])
    with pytest.raises(SystemExit, match="unknown crossing nokit_cold"):
        chain.main(["--crossing", "nokit_cold"])
    with pytest.raises(chain.ChainError, match="no point"):
        chain.run_point(None, 16, 0, 16, "unused")


def test_the_control_logic_takes_the_same_band_on_the_same_counts(tmp_path):
    print("agaris_ctrl around the table of band 15 without edges at vpre_hi, N = 16")
    table = {band: (0.5 + 0.03 * band, 0.45 + 0.03 * band, 0.55 + 0.03 * band) for band in range(14)}
    table[14] = (0.90, 0.83, 0.98)
    table[15] = (1.02, 0.904, 1.18)
    points, found = searches(table, wrong={(15, 2)})
    result = chain.logic_outcome(points, 16, tmp_path / "logic")
    assert not result["missing"]
    assert result["band"] == 15 and result["cal_fail"] == 1 and result["state"] == "fail"
    assert chain.logic_agrees(result, found[16])
    assert sorted(f"{band}/{level}" for band, level in found[16].visited) == sorted(result["driven"])
