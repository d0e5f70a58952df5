"""ccii operating point figures"""

import pytest

import ccii_op

DEVICES = sorted({name for names in ccii_op.GROUPS.values() for name in names})


def block(name, current, vds, vdsat):
    """One device as the deck writes it: its label, then ngspice's show table."""
    return (
        f"instance {name}\n"
        " BSIM4v5: Berkeley Short Channel IGFET Model-4\n"
        f"     device m.x1.x{name}.msky1\n"
        f"      model x1.x{name}:nlowvt_\n"
        f"         id           {current:g}\n"
        f"        vds              {vds:g}\n"
        f"      vdsat              {vdsat:g}\n"
        "\n"
    )


def write_dump(path, devices):
    text = "ccii_op devices\n" + "".join(block(name, *values) for name, values in devices.items())
    path.write_text(text)


def normal_devices():
    devices = {name: (30e-6, 0.40, 0.10) for name in DEVICES}
    devices["core.m3"] = (34e-6, 0.39, 0.08)
    devices["core.m16"] = (36e-6, 0.39, 0.08)
    devices["core.m17"] = (33e-6, 0.15, 0.145)
    devices["ccii.mfd[1]"] = (26e-6, 0.70, 0.25)
    devices["ref.mf1"] = (90e-6, 0.30, 0.06)
    return devices


def test_figures_from_dump(tmp_path, capsys, figures):
    write_dump(tmp_path / ccii_op.DUMP, normal_devices())
    assert ccii_op.main(["--dir", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["x_stage_ua"] == pytest.approx(4 * 34 + 36, abs=1e-3)
    assert values["ms1_sat_mv"] == pytest.approx(300.0, abs=1e-3)
    assert values["m3_sat_mv"] == pytest.approx(310.0, abs=1e-3)
    assert values["m4_sat_mv"] == pytest.approx(5.0, abs=1e-3)
    assert values["mfd_sat_mv"] == pytest.approx(300.0, abs=1e-3)
    assert values["refbuf_sat_mv"] == pytest.approx(240.0, abs=1e-3)
    assert values["sat_margin_mv"] == pytest.approx(5.0, abs=1e-3)
    assert set(values) == {"x_stage_ua", "sat_margin_mv"} | {f"{group}_sat_mv" for group in ccii_op.GROUPS}


def test_worst_margin_in_either_order(tmp_path, capsys, figures):
    for first, second in (("ccii.ms2", "sf.ms"), ("sf.ms", "ccii.ms2")):
        devices = normal_devices()
        devices["core.m17"] = (33e-6, 0.40, 0.10)
        devices[first] = (150e-6, 0.20, 0.12)
        devices[second] = (150e-6, 0.25, 0.12)
        write_dump(tmp_path / ccii_op.DUMP, devices)
        assert ccii_op.main(["--dir", str(tmp_path)]) == 0
        assert figures(capsys.readouterr().out)["sat_margin_mv"] == pytest.approx(80.0, abs=1e-3)


def test_triode_device_is_negative(tmp_path, capsys, figures):
    devices = normal_devices()
    devices["ccii.ms2"] = (160e-6, 0.09, 0.12)
    write_dump(tmp_path / ccii_op.DUMP, devices)
    assert ccii_op.main(["--dir", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["ms2_sat_mv"] == pytest.approx(-30.0, abs=1e-3)
    assert values["sat_margin_mv"] == pytest.approx(-30.0, abs=1e-3)


def test_missing_finger_prints_nothing(tmp_path, capsys):
    devices = normal_devices()
    del devices["ccii.mnd[3]"]
    write_dump(tmp_path / ccii_op.DUMP, devices)
    assert ccii_op.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "ccii.mnd[3]" in captured.err


def test_device_without_vdsat_prints_nothing(tmp_path, capsys):
    write_dump(tmp_path / ccii_op.DUMP, normal_devices())
    path = tmp_path / ccii_op.DUMP
    lines = path.read_text().splitlines()
    index = lines.index("instance ccii.ms2") + 6
    assert lines[index].split()[0] == "vdsat"
    del lines[index]
    path.write_text("\n".join(lines) + "\n")
    assert ccii_op.main(["--dir", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_show_error_prints_nothing(tmp_path, capsys):
    write_dump(tmp_path / ccii_op.DUMP, normal_devices())
    with open(tmp_path / ccii_op.DUMP, "a") as handle:
        handle.write("instance m99\nError: no such device or model name m.x1.xch.xccii.xm99\n")
    assert ccii_op.main(["--dir", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_absent_dump_fails(tmp_path, capsys):
    assert ccii_op.main(["--dir", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_no_directory_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ccii_op.main([]) == 2
