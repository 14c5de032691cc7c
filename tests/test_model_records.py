import os

import numpy as np
import pytest

import fit_model as fit
import model_records as records

CARD = "* fitted parameters of the bouvane model\n.model ldo_fit ldo\n+ buf_gain=0.978\n+ cc_fixed=5e-13\n"


# card and corner

@pytest.mark.parametrize("path, corner", [
    ("build/fit/ldo_tt.mod", "tt"),
    ("/x/ldo_ss_cold.mod", "ss_cold"),
    ("ldo_ff_hot.mod", "ff_hot"),
])
def test_corner_comes_from_the_card_name(path, corner):
    assert records.corner_of(path) == corner


@pytest.mark.parametrize("path", ["ldo_fs.mod", "ldo_tt.mod.bak", "model_tt.mod", "ldo_.mod"])
def test_unknown_or_misnamed_card_fails(path):
    with pytest.raises(fit.SimError):
        records.corner_of(path)


def test_card_is_read(tmp_path):
    card = tmp_path / "ldo_tt.mod"
    card.write_text(CARD)
    assert records.read_card(str(card)) == {"buf_gain": pytest.approx(0.978), "cc_fixed": pytest.approx(5e-13)}


@pytest.mark.parametrize("text", [
    CARD.replace(".model ldo_fit ldo\n", ""),
    CARD.replace("0.978", "0.97B"),
    CARD.replace("0.978", "nan"),
    CARD + "+ pass_vt\n",
])
def test_garbled_card_fails(tmp_path, text):
    card = tmp_path / "ldo_tt.mod"
    card.write_text(text)
    with pytest.raises(fit.SimError):
        records.read_card(str(card))


def test_missing_card_fails(tmp_path):
    with pytest.raises(fit.SimError, match="missing"):
        records.read_card(str(tmp_path / "ldo_tt.mod"))


def test_folder_must_hold_exactly_one_card(tmp_path):
    with pytest.raises(fit.SimError, match="0 cards"):
        records.find_card(str(tmp_path))
    (tmp_path / "ldo_tt.mod").write_text(CARD)
    assert records.find_card(str(tmp_path)).endswith("ldo_tt.mod")
    (tmp_path / "ldo_ff_hot.mod").write_text(CARD)
    with pytest.raises(fit.SimError, match="2 cards"):
        records.find_card(str(tmp_path))


def test_corner_replaces_the_header_supply_and_temperature(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.include /kit/parameters_fet_ss.spice\n.option seed=1\n.temp 27\n.param vdd=3.0\n")
    corner = records.load_corner("ss_cold", str(header))
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("ss_cold", "ss", 2.8, 0.0)
    assert ".temp 27" not in corner.header and "vdd=3.0" not in corner.header
    assert ".param vdd=2.8\n.temp 0\n" in corner.settings
    assert os.environ["SIGNOFF_PROCESS"] == "tt"


def test_header_of_another_process_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /kit/parameters_fet_tt.spice\n")
    with pytest.raises(fit.SimError):
        records.load_corner("ff_hot", str(header))


# rejection

def test_rejection_of_a_known_response():
    response = np.array([0.01 + 0j, -0.005j, 0.3 - 0.4j, 2.0])
    assert records.rejection_db(response) == pytest.approx([40.0, 46.0206, 6.0206, -6.0206], abs=1e-3)


def test_rejection_scales_with_the_source():
    assert records.rejection_db([0.01j], source=0.5)[0] == pytest.approx(33.9794, abs=1e-3)


@pytest.mark.parametrize("response", [[0j], [complex("nan")]])
def test_dead_or_nan_response_fails(response):
    with pytest.raises(fit.SimError):
        records.rejection_db(response)


def test_value_at_does_not_depend_on_sweep_order():
    freq = np.logspace(3, 7, 81)
    values = 80 - 20 * np.log10(freq / 1e3)
    for order in (slice(None), slice(None, None, -1)):
        assert records.value_at(freq[order], values[order], 1e3) == pytest.approx(80.0)
        assert records.value_at(freq[order], values[order], 1e5) == pytest.approx(40.0)
        assert records.value_at(freq[order], values[order], 3e5) == pytest.approx(80 - 20 * np.log10(300))
        assert records.value_at(freq[order], values[order], 1e7) == pytest.approx(0.0, abs=1e-9)


def test_value_outside_the_sweep_fails():
    with pytest.raises(fit.SimError, match="outside"):
        records.value_at([1e3, 1e4, 1e5], [60, 40, 20], 1e6)


def test_response_is_read_as_complex(tmp_path):
    table = tmp_path / "psr.dat"
    table.write_text(" 1.0e+03  1.0e-03  -2.0e-03 \n 1.0e+04  3.0e-03  4.0e-03 \n")
    freq, response = records.read_response(str(table))
    assert freq == pytest.approx([1e3, 1e4])
    assert response == pytest.approx([1e-3 - 2e-3j, 3e-3 + 4e-3j])


@pytest.mark.parametrize("text, match", [
    ("", "empty"),
    (" 1.0e+03  1.0e-03 \n 1.0e+04  3.0e-03 \n", "columns"),
    (" 1.0e+03  1.0e-03  2.0e-03 \n 1.0e+04  nan  4.0e-03 \n", "nan"),
    (" 1.0e+03  1.0e-03  2.0e-03 \n 1.0e+04  3.0e-O3  4.0e-03 \n", "unreadable"),
])
def test_garbled_response_fails(tmp_path, text, match):
    table = tmp_path / "psr.dat"
    table.write_text(text)
    with pytest.raises(fit.SimError, match=match):
        records.read_response(str(table))


def test_missing_response_fails(tmp_path):
    with pytest.raises(fit.SimError, match="missing"):
        records.read_response(str(tmp_path / "psr.dat"))


# regulation and worst

def test_start_out_of_regulation_fails():
    records.check_regulation(1.1, 0, "step")
    records.check_regulation(1.78, 1, "step")
    with pytest.raises(fit.SimError):
        records.check_regulation(1.8, 0, "step")
    with pytest.raises(fit.SimError):
        records.check_regulation(1.1, 1, "step")


def row(corner, value, current=30e-3):
    return {"corner": corner, "record": "undershoot_step", "sel": 0, "iend_or_load": current,
            "edge_or_freq": 1e-6, "value": value}


def test_worst_does_not_depend_on_order():
    rows = [row("tt", 700.0), row("ff_hot", 810.0), row("ss_cold", 650.0)]
    for order in (rows, rows[::-1]):
        assert records.worst(order)["corner"] == "ff_hot"
        assert records.worst(order, largest=False)["corner"] == "ss_cold"


def test_tied_worst_does_not_depend_on_order():
    rows = [row("tt", 700.0, 10e-3), row("tt", 700.0, 30e-3)]
    assert records.worst(rows)["iend_or_load"] == records.worst(rows[::-1])["iend_or_load"]


def test_worst_of_nothing_fails():
    with pytest.raises(fit.SimError):
        records.worst([])


# table

def test_table_lookup_needs_exactly_one_record():
    rows = [row("tt", 700.0), row("tt", 710.0)]
    with pytest.raises(fit.SimError):
        records.lookup(rows, corner="tt")
    with pytest.raises(fit.SimError):
        records.lookup(rows, corner="ff_hot")
    assert records.lookup(rows, corner="tt", value=710.0)["value"] == 710.0


def test_floored_undershoot_is_marked():
    assert records.undershoot_cell({"value": 1071.4, "floored": True}) == "1071 *"
    assert records.undershoot_cell({"value": 697.3, "floored": False}) == "697"


def test_simple_table_columns_line_up():
    text = records.simple_table("Undershoot from the model", ["range", "tt"], [["1.1 V", "711"], ["1.8 V", "1353"]])
    lines = text.splitlines()
    assert lines[0] == ".. table:: Undershoot from the model"
    assert lines[2] == lines[4] == lines[-1] == "   =====  ===="
    assert lines[6] == "   1.8 V  1353"


# command line

def fit_folder(tmp_path, card_text, corner="tt"):
    folder = tmp_path / corner / "fit"
    folder.mkdir(parents=True)
    (folder / f"ldo_{corner}.mod").write_text(card_text)
    (tmp_path / corner / "header.spice").write_text(f".include /kit/parameters_fet_{corner[:2]}.spice\n")
    return str(folder)


def test_missing_model_exits_non_zero(tmp_path):
    folder = fit_folder(tmp_path, CARD)
    assert records.main(["--osdi", str(tmp_path / "ldo.osdi"), "--fit", folder, "--out", str(tmp_path / "out")]) == 1


def test_garbled_card_exits_non_zero(tmp_path):
    folder = fit_folder(tmp_path, CARD.replace("0.978", "0.97B"))
    (tmp_path / "ldo.osdi").write_text("")
    assert records.main(["--osdi", str(tmp_path / "ldo.osdi"), "--fit", folder, "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out" / "records.csv").exists()


def test_corner_given_twice_exits_non_zero(tmp_path):
    folder = fit_folder(tmp_path, CARD)
    (tmp_path / "ldo.osdi").write_text("")
    assert records.main(["--osdi", str(tmp_path / "ldo.osdi"), "--fit", folder, "--fit", folder,
                         "--out", str(tmp_path / "out")]) == 1
