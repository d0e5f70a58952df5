"""Rcomp sweep"""

import pytest

import rcomp_sweep
from block_tables import TableError

NETLIST = """** sch_path: xschem/rcomp.sch
**.subckt rcomp vdd vss top ref range_s
XRl top ref vss sky130_fd_pr__res_high_po_5p73 L=1.2 mult=1 m=1
XRs top m vss sky130_fd_pr__res_high_po_5p73 L=30 mult=1 m=1
XMn m range_s ref vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=240 nf=24 mult=1 m=1
**.ends
"""


def corners(bw, overshoot, margin):
    return {corner: {"bw": b, "overshoot": o, "gain_margin": g}
            for corner, b, o, g in zip(rcomp_sweep.CORNERS, bw, overshoot, margin)}


def test_leg_lengths():
    assert rcomp_sweep.leg_length(NETLIST, "XRl") == pytest.approx(1.2)
    assert rcomp_sweep.leg_length(NETLIST, "XRs") == pytest.approx(30.0)


def test_missing_leg_fails():
    with pytest.raises(rcomp_sweep.SweepError):
        rcomp_sweep.leg_length(NETLIST, "XRx")
    with pytest.raises(rcomp_sweep.SweepError):
        rcomp_sweep.leg_length(NETLIST.replace("L=30 ", ""), "XRs")


def test_one_leg_changes():
    text = rcomp_sweep.with_leg(NETLIST, "XRl", 2.5)
    assert rcomp_sweep.leg_length(text, "XRl") == pytest.approx(2.5)
    assert rcomp_sweep.leg_length(text, "XRs") == pytest.approx(30.0)
    # the switch keeps its own L
    assert "XMn m range_s ref vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=240" in text


def test_choice_takes_the_best_worst_corner():
    points = {
        1.0: corners([70, 90, 80], [1.0, 2.0, 1.5], [15, 12, 14]),
        2.0: corners([80, 95, 85], [2.0, 3.0, 2.5], [12, 9, 11]),
        3.0: corners([90, 99, 92], [3.0, 3.9, 3.2], [10, 7, 9]),
    }
    # 3.0 breaks both rules at ff_cold, so 2.0 has the highest worst-corner bandwidth left
    assert rcomp_sweep.choose(points) == 2.0
    # the order of the points does not matter
    assert rcomp_sweep.choose(dict(reversed(list(points.items())))) == 2.0


def test_choice_by_the_worst_corner_not_the_best():
    points = {
        1.0: corners([60, 200, 70], [1, 1, 1], [12, 12, 12]),
        2.0: corners([75, 80, 76], [1, 1, 1], [12, 12, 12]),
    }
    assert rcomp_sweep.choose(points) == 2.0
    assert rcomp_sweep.choose({2.0: points[2.0], 1.0: points[1.0]}) == 2.0


def test_choice_with_nothing_allowed():
    points = {1.0: corners([70, 90, 80], [3.6, 1.0, 1.0], [12, 12, 12]),
              2.0: corners([70, 90, 80], [1.0, 1.0, 1.0], [12, 7.9, 12])}
    assert rcomp_sweep.choose(points) is None


def test_technique_gain():
    assert rcomp_sweep.gain_pct(130.0, 100.0) == pytest.approx(30.0)
    assert rcomp_sweep.gain_pct(50.0, 100.0) == pytest.approx(-50.0)
    with pytest.raises(rcomp_sweep.SweepError):
        rcomp_sweep.gain_pct(80.0, 0.0)


def write_log(directory, text):
    directory.mkdir(parents=True)
    (directory / "run.log").write_text(text)


def test_worst_sample_over_every_corner(tmp_path):
    for corner in rcomp_sweep.CORNERS:
        for index in range(1, rcomp_sweep.SAMPLES + 1):
            value = 2.0 + index / 100 if corner == "ff_cold" else 3.0 - index / 100
            write_log(tmp_path / "spec" / "step_l" / f"{corner}_sample_{index}", f"overshoot_pct = {value}\n")
    worst = rcomp_sweep.worst_sample(tmp_path, "l")
    assert worst["ff_cold"] == pytest.approx(2.3)
    assert worst["ss_hot"] == pytest.approx(2.99)


def test_missing_sample_fails(tmp_path):
    for corner in rcomp_sweep.CORNERS:
        for index in range(1, rcomp_sweep.SAMPLES):
            write_log(tmp_path / "spec" / "step_s" / f"{corner}_sample_{index}", "overshoot_pct = 1\n")
    with pytest.raises(TableError):
        rcomp_sweep.worst_sample(tmp_path, "s")


def test_garbled_figure_fails(tmp_path):
    write_log(tmp_path / "run", "bw_mhz = fast\n")
    with pytest.raises(TableError):
        rcomp_sweep.figure(tmp_path / "run", "bw_mhz")


def test_absent_figure_fails(tmp_path):
    write_log(tmp_path / "run", "zt_db = 80.1\n")
    with pytest.raises(rcomp_sweep.SweepError):
        rcomp_sweep.figure(tmp_path / "run", "bw_mhz")


def test_point_figures_read_each_bench(tmp_path):
    for corner, bw in zip(rcomp_sweep.CORNERS, (71.0, 93.0, 82.0)):
        write_log(tmp_path / "spec" / "ac_l" / corner, f"zt_db = 80\nbw_mhz = {bw}\n")
        write_log(tmp_path / "spec" / "step_l" / corner, "overshoot_pct = 2.5\n")
        write_log(tmp_path / "spec" / "stab" / corner, "rcomp_gm_l_db = 12\nrcomp_gm_s_db = 15\n")
    found = rcomp_sweep.point_figures(tmp_path, "l")
    assert found["ff_cold"] == {"bw": 93.0, "overshoot": 2.5, "gain_margin": 12.0}
    assert found["ss_hot"]["bw"] == 71.0


def test_plot_writes_a_picture(tmp_path):
    points = {tag: {"points": {length: corners([80 + length] * 3, [length / 2] * 3, [12] * 3)
                               for length in lengths}}
              for tag, (_, lengths) in rcomp_sweep.LEGS.items()}
    path = tmp_path / "sweep.png"
    rcomp_sweep.plot(points, path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
