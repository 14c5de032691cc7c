import math
import os
import shutil
import subprocess

import numpy as np
import pytest

import loopmargin as lm

HERE = os.path.dirname(os.path.abspath(__file__))


def probe_data(gain, zin=1.0, zout=0.3):
    """What the probe sees around a unilateral loop of return ratio gain."""
    forward = gain * (zin + zout) / zin
    vx = 1 / (1 + forward + zout / zin)
    vy = vx - 1
    vx_current = zin * zout / (zout + zin * (1 + forward))
    through = -vx_current * (1 + forward) / zout
    return vx, vy, -through


def two_pole(freq, dc, f1, f2):
    s = 1j * freq
    return dc / ((1 + s / f1) * (1 + s / f2))


def bisect_unity(function, low, high, count=200):
    for _ in range(count):
        middle = math.sqrt(low * high)
        if abs(function(middle)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def test_two_pole_margin_through_probe():
    freq = np.logspace(-1, 10, 881)
    gain = two_pole(freq, 1000.0, 1e3, 1e6)
    f_cross, margin = lm.phase_margin(freq, lm.return_ratio(*probe_data(gain)))
    f_true = bisect_unity(lambda f: two_pole(f, 1000.0, 1e3, 1e6), 1e3, 1e9)
    pm_true = 180 - math.degrees(math.atan(f_true / 1e3) + math.atan(f_true / 1e6))
    assert f_cross == pytest.approx(f_true, rel=0.01)
    assert margin == pytest.approx(pm_true, abs=0.3)
    assert 45 < margin < 60


def test_margin_moves_with_second_pole():
    freq = np.logspace(-1, 10, 881)
    near = lm.phase_margin(freq, two_pole(freq, 1000.0, 1e3, 0.5e6))[1]
    far = lm.phase_margin(freq, two_pole(freq, 1000.0, 1e3, 1e6))[1]
    assert far - near > 8


def test_phase_past_minus_180_is_negative_margin():
    freq = np.logspace(0, 8, 641)
    gain = 100.0 / (1 + 1j * freq / 1e3) ** 3
    f_cross, margin = lm.phase_margin(freq, gain)
    ratio = math.sqrt(100 ** (2 / 3) - 1)
    assert f_cross == pytest.approx(1e3 * ratio, rel=0.01)
    assert margin == pytest.approx(-52.6, abs=0.5)


def dipping_gain(freq, slope):
    """|T| crosses unity at 1e3 (down), 1e4 (up) and 1e5 (down); phase linear in log f above 100 Hz."""
    logf = np.log10(freq)
    level = np.interp(logf, [0, 3, 3.5, 4, 4.5, 5, 7], [2, 0, -0.5, 0, 0.5, 0, -2])
    phase = np.where(logf < 2, -30 + logf / 2 * (-30 - slope), -60 + slope * (logf - 3))
    return 10 ** level * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("slope, worst_freq, worst_margin", [
    (-20.0, 1e5, 80.0),
    (20.0, 1e3, 120.0),
])
def test_smallest_of_three_crossings_in_both_orders(slope, worst_freq, worst_margin):
    freq = np.logspace(0, 7, 701)
    gain = dipping_gain(freq, slope)
    found = lm.crossings(freq, gain)
    assert len(found) == 3
    f_cross, margin = lm.phase_margin(freq, gain)
    assert f_cross == pytest.approx(worst_freq, rel=0.01)
    assert margin == pytest.approx(worst_margin, abs=0.2)


def test_positive_feedback_at_dc_gives_no_figure():
    freq = np.logspace(0, 8, 321)
    with pytest.raises(lm.NoFigure):
        lm.phase_margin(freq, -two_pole(freq, 1000.0, 1e3, 1e6))


def test_loop_that_never_crosses_gives_no_figure():
    freq = np.logspace(0, 4, 161)
    with pytest.raises(lm.NoFigure):
        lm.phase_margin(freq, two_pole(freq, 1000.0, 1e3, 1e6))
    with pytest.raises(lm.NoFigure):
        lm.phase_margin(freq, two_pole(freq, 0.5, 1e3, 1e6))


def write_probe_file(path, freq, gain):
    vx, vy, current = probe_data(gain)
    with open(path, "w") as handle:
        handle.write(" frequency v(xp) v(xp) v(y) v(y) i(vprobe) i(vprobe)\n")
        for row in zip(freq, vx, vy, current):
            handle.write(" ".join(f"{value:.10e}" for value in
                                  (row[0], row[1].real, row[1].imag, row[2].real,
                                   row[2].imag, row[3].real, row[3].imag)) + "\n")


def test_main_prints_margin_from_file(tmp_path, capsys):
    freq = np.logspace(-1, 10, 881)
    path = tmp_path / "loop.dat"
    write_probe_file(path, freq, two_pole(freq, 1000.0, 1e3, 1e6))
    assert lm.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "pm_deg = " in out
    margin = float(out.split("pm_deg = ")[1].split()[0])
    assert 45 < margin < 60


@pytest.mark.parametrize("damage", ["missing", "text", "nan", "columns", "short", "order"])
def test_bad_probe_file_fails(tmp_path, capsys, damage):
    freq = np.logspace(-1, 10, 881)
    path = tmp_path / "loop.dat"
    write_probe_file(path, freq, two_pole(freq, 1000.0, 1e3, 1e6))
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "text":
        lines[40] = lines[40].replace("e", "x", 3)
        path.write_text("\n".join(lines))
    elif damage == "nan":
        fields = lines[40].split()
        fields[3] = "nan"
        lines[40] = " ".join(fields)
        path.write_text("\n".join(lines))
    elif damage == "columns":
        path.write_text("\n".join(" ".join(line.split()[:5]) for line in lines))
    elif damage == "short":
        path.write_text("\n".join(lines[:2]))
    elif damage == "order":
        path.write_text("\n".join([lines[0]] + lines[1:][::-1]))
    assert lm.main([str(path)]) == 1
    assert "pm_deg" not in capsys.readouterr().out


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_ngspice_network_with_known_margin(tmp_path):
    deck = os.path.join(HERE, "cases", "tian_two_pole.sp")
    shutil.copy(deck, tmp_path / "deck.sp")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    freq, vx, vy, current = lm.read_probe(str(tmp_path / "loop.dat"))
    f_cross, margin = lm.phase_margin(freq, lm.return_ratio(vx, vy, current))
    # gm*r1 = 1000 with a pole at 1 kHz, then ro = 1 kOhm into 1 nF with 1 MOhm across
    def exact(f):
        s = 2j * math.pi * f
        zx = 1e6 / (1 + s * 1e6 * 1e-9)
        return 1000 / (1 + s * 1e6 * 159.155e-12) * zx / (zx + 1e3)
    f_true = bisect_unity(exact, 1e3, 1e9)
    pm_true = 180 + math.degrees(np.angle(exact(f_true)))
    assert f_cross == pytest.approx(f_true, rel=0.01)
    assert margin == pytest.approx(pm_true, abs=0.5)
