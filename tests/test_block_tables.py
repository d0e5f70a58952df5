"""Block bench tables"""

import pytest

import block_tables


def write_runs(root, skip=None, value="1.2345678e+02"):
    """Write a complete set of run logs, leaving out the figure named in skip."""
    for bench, rows in block_tables.BENCHES.items():
        for corner in block_tables.CORNERS:
            directory = block_tables.run_directory(root, bench, corner)
            directory.mkdir(parents=True)
            lines = ["Note: Simulation executed from .control section"]
            lines += [f"{name} = {value}" for name, _ in rows if (bench, corner, name) != skip]
            # the device figures of block_ccii_op come from its post script
            split = 2 if bench == "block_ccii_op" else len(lines)
            (directory / "run.log").write_text("\n".join(lines[:split]) + "\n")
            if bench == "block_ccii_op":
                (directory / "post.log").write_text("\n".join(lines[split:]) + "\n")
        (root / bench / block_tables.STAMP).touch()


def test_page_holds_every_figure(tmp_path):
    write_runs(tmp_path / "runs")
    out = tmp_path / "doc" / "blocks.md"
    assert block_tables.main(["--runs", str(tmp_path / "runs"), "--out", str(out)]) == 0
    text = out.read_text()
    assert "scripts/block_tables.py" in text
    for rows in block_tables.BENCHES.values():
        for name, _ in rows:
            assert f"| {name} | 123.5 | 123.5 | 123.5 | 123.5 | 123.5 |" in text


def test_missing_figure_leaves_page(tmp_path, capsys):
    write_runs(tmp_path / "runs", skip=("block_zin", "ss_hot", "zin_s_re_min_ohm"))
    out = tmp_path / "blocks.md"
    out.write_text("old page\n")
    assert block_tables.main(["--runs", str(tmp_path / "runs"), "--out", str(out)]) == 1
    assert out.read_text() == "old page\n"
    assert "block_zin ss_hot zin_s_re_min_ohm" in capsys.readouterr().err


def test_missing_post_log_fails(tmp_path):
    write_runs(tmp_path / "runs")
    (block_tables.run_directory(tmp_path / "runs", "block_ccii_op", "ff_cold") / "post.log").unlink()
    out = tmp_path / "blocks.md"
    assert block_tables.main(["--runs", str(tmp_path / "runs"), "--out", str(out)]) == 1
    assert not out.exists()


def test_missing_corner_fails(tmp_path):
    write_runs(tmp_path / "runs")
    (block_tables.run_directory(tmp_path / "runs", "block_zref", "ff_hot") / "run.log").unlink()
    with pytest.raises(block_tables.TableError):
        block_tables.collect(tmp_path / "runs")


def test_unstamped_bench_fails(tmp_path):
    write_runs(tmp_path / "runs")
    (tmp_path / "runs" / "block_ccii_op" / block_tables.STAMP).unlink()
    with pytest.raises(block_tables.TableError, match="stamp"):
        block_tables.collect(tmp_path / "runs")


def test_figure_printed_twice_fails(tmp_path):
    write_runs(tmp_path / "runs")
    log = block_tables.run_directory(tmp_path / "runs", "block_zin", "tt") / "run.log"
    with open(log, "a") as handle:
        handle.write("zin_l_peak_ohm = 99\n")
    with pytest.raises(block_tables.TableError, match="twice"):
        block_tables.collect(tmp_path / "runs")


@pytest.mark.parametrize("text, shown", [("1.6888e+02", "168.9"), ("-6.256e-02", "-0.06256"),
                                         ("0.19684", "0.1968"), ("4.694", "4.694")])
def test_rounding(text, shown):
    assert block_tables.rounded(text) == shown
