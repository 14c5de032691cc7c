import numpy as np
import pytest

import settle


def first_order(time, edge, start, end, tau):
    return np.where(time < edge, start, end + (start - end) * np.exp(-(time - edge) / tau))


def test_first_order_settling_known_answer():
    time = np.linspace(0, 100e-6, 20001)
    volts = first_order(time, 10e-6, 1.1, 1.8, 5e-6)
    # |v - 1.8| = 0.7 exp(-t/tau) falls to 1% of 1.8 at tau ln(0.7 / 0.018)
    expected = 5e-6 * np.log(0.7 / 0.018)
    assert settle.settling_time(time, volts, 10e-6, 0.01) == pytest.approx(expected, rel=0.005)
    assert settle.settling_time(time, volts, 10e-6, 0.03, nominal=1.8) == pytest.approx(
        5e-6 * np.log(0.7 / 0.054), rel=0.005)


def test_falling_edge_and_ringing():
    time = np.linspace(0, 100e-6, 20001)
    decay = np.exp(-(time - 10e-6) / 8e-6) * np.cos(2 * np.pi * (time - 10e-6) / 4e-6)
    volts = np.where(time < 10e-6, 1.8, 1.1 + 0.7 * decay)
    result = settle.settling_time(time, volts, 10e-6, 0.01)
    envelope = 8e-6 * np.log(0.7 / 0.011)
    assert 0.7 * envelope < result <= envelope + 1e-7


def test_later_excursion_counts():
    time = np.linspace(0, 100e-6, 10001)
    volts = first_order(time, 10e-6, 1.1, 1.8, 2e-6)
    volts = np.where((time > 60e-6) & (time < 61e-6), 1.9, volts)
    assert settle.settling_time(time, volts, 10e-6, 0.01) == pytest.approx(51e-6, abs=0.05e-6)


def test_record_ending_outside_band_fails():
    time = np.linspace(0, 100e-6, 1001)
    volts = first_order(time, 10e-6, 1.1, 1.8, 50e-6)
    with pytest.raises(settle.NoFigure):
        settle.settling_time(time, volts, 10e-6, 0.01, nominal=1.8)


def test_peak_picks_highest_in_both_orders():
    time = np.linspace(0, 1, 5)
    assert settle.peak(time, [1.0, 1.9, 1.2, 1.5, 1.1]) == 1.9
    assert settle.peak(time, [1.1, 1.5, 1.2, 1.9, 1.0]) == 1.9
    assert settle.peak(time, [1.1, 1.5, 1.2, 1.9, 1.0], start=0.9) == 1.0


def test_late_swing_known_answer():
    time = np.linspace(0, 100e-6, 10001)
    volts = 1.1 + 0.004 * np.sin(2 * np.pi * time / 1e-6)
    volts = np.where(time < 50e-6, volts + 0.3 * np.exp(-time / 5e-6), volts)
    assert settle.late_swing(time, volts, 5e-6) == pytest.approx(0.008, rel=0.01)
    # reversed, the decay lands in the window: 0.3 (1 - 1/e) plus the sine
    assert settle.late_swing(time, volts[::-1], 5e-6) == pytest.approx(0.3 * (1 - np.exp(-1)), abs=0.01)


def test_late_swing_needs_a_long_enough_record():
    time = np.linspace(0, 4e-6, 101)
    with pytest.raises(settle.NoFigure):
        settle.late_swing(time, np.ones_like(time), 5e-6)


def test_main_prints_late_swing(tmp_path, capsys):
    time = np.linspace(0, 100e-6, 4001)
    path = tmp_path / "vout.dat"
    write_wave(path, time, 1.8 + 0.002 * np.sin(2 * np.pi * time / 2e-6))
    assert settle.main(["--file", str(path), "--edge", "0", "--band", "0.01", "--late", "5e-6"]) == 0
    out = capsys.readouterr().out
    assert float(out.split("late_pp_mv = ")[1].split()[0]) == pytest.approx(4.0, rel=0.02)


def write_wave(path, time, volts):
    with open(path, "w") as handle:
        handle.write(" time v(vout)\n")
        for moment, value in zip(time, volts):
            handle.write(f" {moment:.8e} {value:.8e}\n")


def test_main_reads_sel_from_environment(tmp_path, capsys, monkeypatch):
    time = np.linspace(0, 100e-6, 2001)
    path = tmp_path / "vout.dat"
    write_wave(path, time, first_order(time, 0, 0.0, 1.8, 5e-6))
    monkeypatch.setenv("SIGNOFF_SEL", "1")
    assert settle.main(["--file", str(path), "--edge", "0", "--band", "0.03",
                        "--nominal-by-sel", "1.1", "1.8"]) == 0
    out = capsys.readouterr().out
    assert float(out.split("settle_us = ")[1].split()[0]) == pytest.approx(
        5 * np.log(1.8 / 0.054), rel=0.01)
    monkeypatch.setenv("SIGNOFF_SEL", "1.0")
    assert settle.main(["--file", str(path), "--edge", "0", "--band", "0.03",
                        "--nominal-by-sel", "1.1", "1.8"]) == 0
    capsys.readouterr()
    monkeypatch.setenv("SIGNOFF_SEL", "0")
    assert settle.main(["--file", str(path), "--edge", "0", "--band", "0.03",
                        "--nominal-by-sel", "1.1", "1.8"]) == 1


@pytest.mark.parametrize("damage", ["missing", "text", "nan", "columns", "backwards", "sel"])
def test_bad_input_fails(tmp_path, capsys, monkeypatch, damage):
    time = np.linspace(0, 100e-6, 2001)
    path = tmp_path / "vout.dat"
    write_wave(path, time, first_order(time, 10e-6, 1.1, 1.8, 5e-6))
    lines = path.read_text().splitlines()
    monkeypatch.setenv("SIGNOFF_SEL", "1")
    if damage == "missing":
        path.unlink()
    elif damage == "text":
        lines[50] = " 1.0e-6 l.8"
    elif damage == "nan":
        lines[50] = " 1.0e-6 nan"
    elif damage == "columns":
        lines[50] = " 1.0e-6 1.8 1.8"
    elif damage == "backwards":
        lines[50], lines[60] = lines[60], lines[50]
    elif damage == "sel":
        monkeypatch.setenv("SIGNOFF_SEL", "high")
    if damage != "missing":
        path.write_text("\n".join(lines))
    assert settle.main(["--file", str(path), "--edge", "10e-6", "--band", "0.01",
                        "--nominal-by-sel", "1.1", "1.8"]) == 1
    assert "settle_us" not in capsys.readouterr().out
