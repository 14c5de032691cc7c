import json
import os

import numpy as np
import pytest

import plot_datasheet as pd

PNGS = ("step.png", "release.png", "loop.png", "startup.png", "range.png", "psr.png")


def write_wave(path, time, volts, header=True):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        if header:
            handle.write(" time              v(vout)\n")
        for row in zip(time, volts):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def write_loop(path):
    freq = np.logspace(-1, 10, 45)
    gain = 1e4 / ((1 + 1j * freq / 1e2) * (1 + 1j * freq / 1e7))
    # probe voltages and current around a unilateral loop, 1 Ohm in and 0.3 Ohm out
    forward = gain * 1.3
    vx = 1 / (1.3 + forward)
    vy = vx - 1
    iprobe = (1 + forward) / (1.3 + forward)
    columns = [freq, vx.real, vx.imag, vy.real, vy.imag, iprobe.real, iprobe.imag]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(" frequency ac1.vx1 ac1.vx1 ac1.vy1 ac1.vy1 i(vprobe) i(vprobe)\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def make_run(root, core="ldo_core.spice"):
    os.makedirs(root / "netlists")
    (root / "netlists" / core).write_text("* core\n")
    (root / "netlists" / "ldo_bias.schematic.spice").write_text("* bias\n")
    (root / "report.json").write_text(json.dumps({"version": "1.6c", "inputs": {}}))
    time = np.linspace(0, 40e-6, 9)
    for corner in pd.CORNERS:
        for sel in (0, 1):
            nominal = 1.1 + 0.7 * sel
            for bench in ("step", "release"):
                write_wave(str(root / "spec" / bench / f"{corner}_sel_{sel}" / "vout.dat"),
                           time, nominal + 0.01 * np.sin(time * 1e6), header=False)
            write_wave(str(root / "spec" / "startup" / f"{corner}_iload_100u_sel_{sel}" / "vout.dat"),
                       time, nominal * time / time[-1])
            freq = np.logspace(3, 7, 9)
            write_wave(str(root / "spec" / "psr" / f"{corner}_iload_30m_sel_{sel}" / "psr.dat"),
                       freq, 0.03 * (1 + freq / 1e5), header=False)
            for load in ("100u", "30m"):
                write_loop(str(root / "spec" / "loop" / f"{corner}_iload_{load}_sel_{sel}" / "loop.dat"))
        # the change up is named as the range row's run, the change down with down=1
        for down in (0, 1):
            for load in ("1m", "30m"):
                name = f"{corner}_down_1_iload_{load}" if down else f"{corner}_iload_{load}"
                write_wave(str(root / "spec" / "range" / name / "vout.dat"),
                           time, np.where(time < 20e-6, 1.1 + 0.7 * down, 1.8 - 0.7 * down))
    return root


def test_run_gives_every_png(tmp_path):
    run = make_run(tmp_path / "run")
    assert pd.main([str(run), str(tmp_path / "png")]) == 0
    for name in PNGS:
        assert (tmp_path / "png" / name).stat().st_size > 1000


def test_missing_data_file_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run")
    os.remove(run / "spec" / "release" / "ss_cold_sel_1" / "vout.dat")
    assert pd.main([str(run), str(tmp_path / "png")]) == 1
    assert "ss_cold_sel_1" in capsys.readouterr().err


def test_one_corner_needs_only_its_points(tmp_path):
    run = make_run(tmp_path / "run")
    os.remove(run / "spec" / "step" / "ff_hot_sel_0" / "vout.dat")
    assert pd.main([str(run), str(tmp_path / "png"), "--corners", "tt"]) == 0
    assert pd.main([str(run), str(tmp_path / "png")]) == 1


@pytest.mark.parametrize("text", ["", " 1.0e-6 1.1\n 2.0e-6\n 3.0e-6 1.1\n",
                                  " 1.0e-6 1.1\n 2.0e-6 nan\n 3.0e-6 1.1\n",
                                  " 1.0e-6 1.1\n 2.0e-6 1.1x\n 3.0e-6 1.1\n"])
def test_garbled_data_file_fails(tmp_path, capsys, text):
    run = make_run(tmp_path / "run")
    (run / "spec" / "step" / "tt_sel_0" / "vout.dat").write_text(text)
    assert pd.main([str(run), str(tmp_path / "png")]) == 1
    assert "tt_sel_0" in capsys.readouterr().err


def test_core_source_from_netlists(tmp_path):
    extracted = make_run(tmp_path / "extracted")
    schematic = make_run(tmp_path / "schematic", core="ldo_core.schematic.spice")
    assert pd.core_source(str(extracted)) == "extracted"
    assert pd.core_source(str(schematic)) == "schematic"
    assert pd.run_label(str(extracted)).endswith("signoff 1.6c, extracted ldo_core")
    assert "schematic ldo_core" in pd.run_label(str(schematic))


def test_core_source_needs_exactly_one_netlist(tmp_path):
    run = make_run(tmp_path / "run")
    os.remove(run / "netlists" / "ldo_core.spice")
    assert pd.main([str(run), str(tmp_path / "png")]) == 1


def test_psr_of_zero_ripple_fails(tmp_path):
    run = make_run(tmp_path / "run")
    write_wave(str(run / "spec" / "psr" / "tt_iload_30m_sel_0" / "psr.dat"), [1e3, 1e4], [0.01, 0.0],
               header=False)
    assert pd.main([str(run), str(tmp_path / "png")]) == 1
