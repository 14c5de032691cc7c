import pytest

import crossings

OUTPUT = """loop ss_hot_low iload=1m sel=0: pm_deg=60.32
row phase_margin, met on the schematic: 60.32 deg (at least 45) at ss_hot_low iload=1m sel=0; 8 values from 60.32 to 74.82
row undershoot, missed on the schematic: 812.7 mV (at most 100) at ff_hot_low sel=0
Not a sign-off.
"""


def test_rows_reads_both_verdicts_in_order():
    found = crossings.rows(OUTPUT)
    assert [(name, verdict) for name, verdict, _ in found] == [("phase_margin", "met"), ("undershoot", "missed")]
    assert found[1][2].startswith("812.7 mV")


@pytest.mark.parametrize("text", ["", "loop ss_hot_low: pm_deg=60\nNot a sign-off.\n", "row phase_margin met 60\n"])
def test_no_row_line_fails(text):
    with pytest.raises(crossings.CrossingError):
        crossings.rows(text)


def test_table_goes_between_the_markers_only():
    text = f"head\n\n{crossings.BEGIN}\nold\n{crossings.END}\n\ntail\n"
    block = crossings.table([("loop", "the loop", crossings.rows(OUTPUT))], "signoff sim x", "2026-01-01")
    new = crossings.replace_between(text, block)
    assert new.startswith("head\n\n") and new.endswith("\n\ntail\n")
    assert "old" not in new and "undershoot" in new


@pytest.mark.parametrize("text", ["no markers\n", f"{crossings.BEGIN}\n{crossings.BEGIN}\n{crossings.END}\n"])
def test_missing_or_doubled_markers_fail(text):
    with pytest.raises(crossings.CrossingError):
        crossings.replace_between(text, "block")


def test_configuration_holds_every_crossing():
    text = crossings.configuration()
    for name, process, vdd, temp, passives, _ in crossings.CROSSINGS:
        assert f'name = "{name}"' in text
    assert text.startswith('include = ["signoff/ldo.toml"]')


def test_a_broken_run_is_found():
    text = "loop ss_hot_low iload=1m sel=0.0: ngspice: ERROR: fatal error in ngspice\n"
    assert crossings.BROKEN.search(text)
    text = "loop ff_hot_low iload=30m: the post of bench loop exited with 1: loopmargin: no crossing\n"
    assert crossings.BROKEN.search(text)
    assert not crossings.BROKEN.search(OUTPUT)
