import shutil

import numpy as np
import pytest

import gmid

SQUARE_LAW = """.model nsq nmos level=1 vto=0.5 kp=100u lambda=0.02
.model psq pmos level=1 vto=-0.5 kp=100u lambda=0.02"""

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


def column(table, name):
    return table[:, gmid.COLUMNS.index(name)]


def at_vgs(table, name, vgs):
    return float(np.interp(vgs, column(table, "vgs"), column(table, name)))


@needs_ngspice
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_square_law_known_answer(kind):
    table = gmid.sweep(kind, None, 1, "tt", header=SQUARE_LAW, width=10)
    for vgs in (0.8, 1.1, 1.4):
        overdrive = vgs - 0.5
        assert at_vgs(table, "gm_id", vgs) == pytest.approx(2 / overdrive, rel=0.02)
        current = 100e-6 / 2 * 10 * overdrive ** 2 * (1 + 0.02 * gmid.VDS)
        assert at_vgs(table, "id", vgs) == pytest.approx(current, rel=0.01)
        assert at_vgs(table, "id_per_w", vgs) == pytest.approx(current / 10, rel=0.01)
        assert at_vgs(table, "gds", vgs) == pytest.approx(0.02 * 100e-6 / 2 * 10 * overdrive ** 2, rel=0.02)


def test_ft_from_gm_and_cgg():
    vgs = np.linspace(0, 1, 11)
    current = 1e-4 * vgs ** 2
    table = gmid.table_from_sweep(vgs, current, current * 1.001, np.full(11, 1e-13), 10)
    gm = 2e-4 * 0.5
    assert at_vgs(table, "ft", 0.5) == pytest.approx(gm / (2 * np.pi * 1e-13), rel=0.05)


def test_lookup_takes_strong_inversion_side():
    vgs = np.linspace(0.01, 2, 200)
    current = np.where(vgs < 0.5, 1e-7 * np.exp(vgs / 0.05), 0)
    current = np.where(vgs >= 0.5, 1e-7 * np.exp(10) * (1 + 10 * (vgs - 0.5)) ** 2, current)
    table = gmid.table_from_sweep(vgs, current, current, np.full(200, 1e-14), 1)
    strong = gmid.lookup(table, "vgs", 5.0)
    assert strong > 0.5


@pytest.mark.parametrize("damage", ["missing", "empty", "text", "nan", "ragged"])
def test_bad_wrdata_fails(tmp_path, damage):
    path = tmp_path / "sweep.dat"
    good = " v-sweep dc1.idd dc1.cgg idd2\n" + "".join(
        f" {v:.3e} {1e-6 * v:.3e} 1e-14 {1.01e-6 * v:.3e}\n" for v in np.linspace(0, 1, 11))
    text = {"missing": None, "empty": "", "text": good.replace("1.000e-01", "1.0OOe-01"),
            "nan": good.replace("1.000e-01", "nan", 1), "ragged": good + " 1.1 2e-6\n"}[damage]
    if text is not None:
        path.write_text(text)
    with pytest.raises(gmid.MeasurementError):
        gmid.read_wrdata(str(path))


def test_dead_device_fails():
    vgs = np.linspace(0, 1, 11)
    with pytest.raises(gmid.MeasurementError):
        gmid.table_from_sweep(vgs, np.zeros(11), np.zeros(11), np.full(11, 1e-14), 1)


@needs_ngspice
def test_ngspice_error_fails():
    with pytest.raises(gmid.MeasurementError):
        gmid.sweep("nfet", "nokit_nfet", 1, "tt", header="* nothing")
