"""Dummy tolerance sweep"""

import pytest

import dummy_tolerance
from block_tables import TableError
from dummy_tolerance import SweepError

DECK = """psrr: rejection of supply ripple on vod
.include $ROOT/spice/channel.spice
* dside 0 matches the dummy to its twin, and dtol is the tolerance
.param range=0 dside=0 dtol=0.03
cpdd ind 0 {(range > 0.5 ? 3p : 10p)*(1 + dtol*dside*(5 - 3*dside)/2)}
"""

ROWS = """
[[spec]]
name = "psrr_pd_mismatch"
figure = "psrr.psrr_db"
min = 20
samples = 30

[[spec]]
name = "psrr_pd_100m"
figure = "psrr.psrr_100m_db"
min = 21.5
samples = 12
"""


def run(l100, s100, l10=60.0, s10=70.0):
    return {"l": {"100m": l100, "10m": l10}, "s": {"100m": s100, "10m": s10}}


def write_log(directory, text):
    directory.mkdir(parents=True)
    (directory / "run.log").write_text(text)


def log_text(l100, s100, l10=60.0, s10=70.0):
    return (f"psrr_l_db = {l10}\npsrr_s_db = {s10}\npsrr_100m_l_db = {l100}\n"
            f"psrr_100m_s_db = {s100}\npsrr_db = {min(l10, s10)}\n")


# Tolerance of the deck

def test_deck_tolerance():
    assert dummy_tolerance.deck_tolerance(DECK) == pytest.approx(3.0)
    assert dummy_tolerance.deck_tolerance(DECK.replace("dtol=0.03", "dtol=0.025")) == pytest.approx(2.5)


def test_deck_without_tolerance_fails():
    with pytest.raises(SweepError):
        dummy_tolerance.deck_tolerance(DECK.replace(" dtol=0.03", ""))
    with pytest.raises(SweepError):
        dummy_tolerance.deck_tolerance(DECK.replace("dtol=0.03", "dtol=three"))
    with pytest.raises(SweepError):
        dummy_tolerance.deck_tolerance(DECK + ".param dtol=0.05\n")


# Limit of the row

def test_row_limit():
    assert dummy_tolerance.row_limit(ROWS, "psrr_pd_100m") == (21.5, 12)
    assert dummy_tolerance.row_limit(ROWS, "psrr_pd_mismatch") == (20.0, 30)


def test_missing_or_garbled_row_fails():
    with pytest.raises(SweepError):
        dummy_tolerance.row_limit(ROWS, "psrr_pd_10m")
    with pytest.raises(SweepError):
        dummy_tolerance.row_limit(ROWS.replace("min = 21.5\n", ""), "psrr_pd_100m")
    with pytest.raises(SweepError):
        dummy_tolerance.row_limit(ROWS.replace('name = "psrr_pd_100m"', "name = psrr_pd_100m"), "psrr_pd_100m")


# Folders of the runs

def test_run_folder_names(tmp_path):
    spec = tmp_path / "spec" / "psrr"
    assert dummy_tolerance.run_folder(tmp_path, "tt", 0) == spec / "tt_dtol_0.0"
    assert dummy_tolerance.run_folder(tmp_path, "ss_cold", 2.5) == spec / "ss_cold_dtol_0.025"
    # 7/100 is 0.07000000000000001 in floating point, and signoff names the folder 0.07
    assert dummy_tolerance.run_folder(tmp_path, "ff_hot", 7, 30) == spec / "ff_hot_dtol_0.07_sample_30"


def test_point_reads_both_ranges_and_bands(tmp_path):
    write_log(tmp_path / "run", log_text(23.9, 30.6, 64.4, 75.1))
    assert dummy_tolerance.point(tmp_path / "run") == run(23.9, 30.6, 64.4, 75.1)


def test_missing_figure_fails(tmp_path):
    write_log(tmp_path / "run", log_text(23.9, 30.6).replace("psrr_100m_s_db", "psrr_100m_x_db"))
    with pytest.raises(SweepError):
        dummy_tolerance.point(tmp_path / "run")


def test_garbled_figure_fails(tmp_path):
    write_log(tmp_path / "run", log_text(23.9, 30.6).replace("psrr_s_db = 70.0", "psrr_s_db = nan dB"))
    with pytest.raises(TableError):
        dummy_tolerance.point(tmp_path / "run")


def test_missing_sample_fails(tmp_path):
    for index in range(1, 4):
        write_log(dummy_tolerance.run_folder(tmp_path, "tt", 3, index), log_text(20 + index, 30))
    assert len(dummy_tolerance.read_samples(tmp_path, ["tt"], [3], 3)[3]["tt"]) == 3
    with pytest.raises(TableError):
        dummy_tolerance.read_samples(tmp_path, ["tt"], [3], 4)


# Worst sample and worst corners

def test_worst_sample_in_both_orders():
    samples = [run(22.0, 29.0), run(19.4, 31.0), run(24.0, 25.0)]
    assert dummy_tolerance.worst_sample(samples, "l", "100m") == (19.4, 2)
    assert dummy_tolerance.worst_sample(samples, "s", "100m") == (25.0, 3)
    assert dummy_tolerance.worst_sample(samples[::-1], "l", "100m") == (19.4, 2)
    assert dummy_tolerance.worst_sample(samples[::-1], "s", "100m") == (25.0, 1)


def test_worst_sample_of_nothing_fails():
    with pytest.raises(SweepError):
        dummy_tolerance.worst_sample([], "l", "100m")


def test_worst_corners_in_both_orders():
    values = {"tt": 20.9, "ss_cold": 19.4, "ss_hot": 22.1, "ff_cold": 19.9, "ff_hot": 21.3}
    assert dummy_tolerance.worst_corners(values, 2) == ["ss_cold", "ff_cold"]
    assert dummy_tolerance.worst_corners(dict(reversed(list(values.items()))), 2) == ["ss_cold", "ff_cold"]
    assert dummy_tolerance.worst_corners(values, 1) == ["ss_cold"]


def test_range_worst_over_corners():
    samples = {3: {"ss_cold": [run(19.4, 27.0), run(21.0, 25.0)], "ff_cold": [run(19.9, 24.9)]}}
    assert dummy_tolerance.range_worst(samples, "l", "100m") == {3: (19.4, "ss_cold", 1)}
    assert dummy_tolerance.range_worst(samples, "s", "100m") == {3: (24.9, "ff_cold", 1)}
    flipped = {3: dict(reversed(list(samples[3].items())))}
    assert dummy_tolerance.range_worst(flipped, "l", "100m") == {3: (19.4, "ss_cold", 1)}


# Edge of the tolerance

def test_edge_known_answer():
    values = {0: 25.0, 1: 23.5, 2: 21.2, 2.5: 20.3, 3: 19.4, 4: 17.0}
    assert dummy_tolerance.edge(values, 20) == (2.5, 3)


def test_edge_in_both_orders():
    values = {4: 17.0, 3: 19.4, 2.5: 20.3, 0: 25.0}
    assert dummy_tolerance.edge(values, 20) == (2.5, 3)
    assert dummy_tolerance.edge(dict(sorted(values.items())), 20) == (2.5, 3)


def test_edge_stops_at_the_first_miss():
    # a larger tolerance that holds again does not count past a miss
    assert dummy_tolerance.edge({1: 22.0, 2: 19.9, 3: 20.5}, 20) == (1, 2)


def test_edge_at_the_limit_holds():
    assert dummy_tolerance.edge({1: 21.0, 2: 20.0, 3: 19.99}, 20) == (2, 3)


def test_edge_outside_the_sweep():
    assert dummy_tolerance.edge({0: 19.0, 1: 18.0}, 20) == (None, 0)
    assert dummy_tolerance.edge({0: 30.0, 5: 21.0}, 20) == (5, None)
    with pytest.raises(SweepError):
        dummy_tolerance.edge({}, 20)


# Summary and page

def sampled_sweep():
    """Two corners whose worst samples cross 20 dB in range L between 2.5 and 3%."""
    worst_l = {"ss_cold": {2: 21.0, 2.5: 20.2, 3: 19.4}, "ff_cold": {2: 21.5, 2.5: 20.6, 3: 19.9}}
    samples = {pct: {corner: [run(values[pct] + 2, 30 - pct), run(values[pct], 28 - pct, l10=40 - pct)]
                     for corner, values in worst_l.items()}
               for pct in (2, 2.5, 3)}
    nominal = {pct: {corner: run(values[pct] + 4, 33 - pct) for corner, values in worst_l.items()}
               for pct in (2, 2.5, 3)}
    return samples, nominal


def test_summary_known_answer():
    samples, nominal = sampled_sweep()
    found = dummy_tolerance.summary(samples, nominal, 20)
    assert found["l"]["held"] == 2.5
    assert found["l"]["missed"] == 3
    assert found["l"]["at_held"]["worst"] == pytest.approx(20.2)
    assert (found["l"]["at_held"]["corner"], found["l"]["at_held"]["sample"]) == ("ss_cold", 2)
    assert found["l"]["at_held"]["nominal"] == pytest.approx(24.2)
    assert found["l"]["at_held"]["worst_10m"] == (37.5, "ff_cold", 2)
    assert found["l"]["at_missed"] == (19.4, "ss_cold", 2)
    assert found["s"]["held"] == 3
    assert found["s"]["missed"] is None


def test_verdict_says_when_the_tolerance_is_short():
    samples, nominal = sampled_sweep()
    found = dummy_tolerance.summary(samples, nominal, 20)
    text = dummy_tolerance.verdict(found, samples, 3, 20)
    assert "up to a dummy tolerance of 2.5%, and misses at 3% (19.40 dB at ss_cold, sample 2)" in text
    assert "below the 3% that the psrr deck gives" in text
    assert "Range S keeps 20 dB at 100 MHz with every sample up to a dummy tolerance of 3%, the largest" in text
    assert text.count("below the") == 1


def test_verdict_when_nothing_holds():
    samples, nominal = sampled_sweep()
    found = dummy_tolerance.summary(samples, nominal, 40)
    text = dummy_tolerance.verdict(found, samples, 3, 40)
    assert text.count("misses 40 dB with the samples at every swept tolerance, from 2% up") == 2
    assert "| Range L | none swept |" in dummy_tolerance.summary_table(found)


def test_tables_have_even_rows():
    samples, nominal = sampled_sweep()
    found = dummy_tolerance.summary(samples, nominal, 20)
    tables = [dummy_tolerance.summary_table(found),
              dummy_tolerance.sampled_table("l", ["ss_cold", "ff_cold"], nominal, samples)]
    for table in tables:
        widths = {line.count("|") for line in table.splitlines()}
        assert len(widths) == 1
    assert "| 2.5 | 24.20 | 20.20 | 37.5 | 24.60 | 20.60 | 37.5 |" in tables[1]


def test_merged_keeps_every_corner():
    first = {3: {"tt": run(24, 31)}, 0: {"tt": run(200, 200)}}
    second = {3: {"ss_cold": run(24.2, 30.7)}, 2.5: {"ss_cold": run(25, 32)}}
    result = dummy_tolerance.merged(first, second)
    assert sorted(result) == [0, 2.5, 3]
    assert sorted(result[3]) == ["ss_cold", "tt"]


def test_plot_writes_a_picture(tmp_path):
    samples, nominal = sampled_sweep()
    path = tmp_path / "tolerance.png"
    dummy_tolerance.plot(nominal, samples, ["ss_cold", "ff_cold"], 20, 3, path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_nominal_verdict():
    nominal = {0: {"tt": run(210, 220), "ff_cold": run(205, 215)},
               4: {"tt": run(21.3, 28.1), "ff_cold": run(20.9, 28.8)},
               5: {"tt": run(19.3, 26.2), "ff_cold": run(18.9, 26.8)}}
    text = dummy_tolerance.nominal_verdict(nominal, 20)
    assert text == ("Without mismatch, every corner keeps 20 dB up to 4% in range L (missing at 5%) "
                    "and over the whole sweep to 5% in range S.")
    nominal[4]["ff_cold"] = run(19.9, 28.8)
    assert "up to 0% in range L (missing at 4%)" in dummy_tolerance.nominal_verdict(nominal, 20)
    nominal[0]["tt"] = run(19.0, 220)
    assert "at no swept tolerance in range L" in dummy_tolerance.nominal_verdict(nominal, 20)
