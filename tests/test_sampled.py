import numpy as np
import pytest

import sampled
from test_settle import write_wave

TIME = np.linspace(0, 100e-6, 1001)


def steps(levels):
    """Piecewise-constant VOUT: each level for 20 us."""
    return np.array([levels[min(int(t / 20e-6), len(levels) - 1)] for t in TIME])


def test_known_worst_error():
    volts = steps([1.1, 1.133, 1.8, 1.71, 1.1])
    error, moment, value = sampled.worst_error(TIME, volts, [(10e-6, 1.1), (30e-6, 1.1), (50e-6, 1.8),
                                                               (70e-6, 1.8), (90e-6, 1.1)])
    assert error == pytest.approx(5.0, abs=0.01)
    assert moment == pytest.approx(70e-6)
    assert value == pytest.approx(1.71)


@pytest.mark.parametrize("levels, worst", [([1.1, 1.155, 1.1, 1.122, 1.1], 5.0),
                                           ([1.1, 1.122, 1.1, 1.155, 1.1], 5.0)])
def test_worst_found_in_both_orders(levels, worst):
    samples = [(t * 1e-6, 1.1) for t in (10, 30, 50, 70, 90)]
    assert sampled.worst_error(TIME, steps(levels), samples)[0] == pytest.approx(worst, abs=0.01)


def test_collapsed_output_reads_as_full_error():
    volts = steps([1.1, 0.0, 1.1, 1.1, 1.1])
    assert sampled.worst_error(TIME, volts, [(10e-6, 1.1), (30e-6, 1.1)])[0] == pytest.approx(100.0)


def test_sample_outside_record_fails():
    with pytest.raises(sampled.NoFigure):
        sampled.worst_error(TIME, steps([1.1]), [(120e-6, 1.1)])


@pytest.mark.parametrize("bad", ["100e-6", "100e-6:", "x:1.1", "100e-6:1.1:2"])
def test_malformed_sample_fails(tmp_path, capsys, bad):
    path = tmp_path / "function.dat"
    write_wave(path, TIME, steps([1.1]))
    assert sampled.main(["--file", str(path), bad]) == 1
    assert "error_pct" not in capsys.readouterr().out


def test_main_prints_figures_and_fails_on_missing_file(tmp_path, capsys):
    path = tmp_path / "function.dat"
    write_wave(path, TIME, steps([1.1, 1.12]))
    assert sampled.main(["--file", str(path), "10e-6:1.1", "30e-6:1.1"]) == 0
    out = capsys.readouterr().out
    assert float(out.split("error_pct = ")[1].split()[0]) == pytest.approx(1.818, abs=0.01)
    assert sampled.main(["--file", str(tmp_path / "none.dat"), "10e-6:1.1"]) == 1
