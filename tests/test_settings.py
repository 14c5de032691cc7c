import pytest

import settings

LOG = """Circuit: Bouvane load step bench
before              =  1.099800e+00
undershoot_mv = 1524.31
peak_v = 2.3601
"""


def test_printed_reads_named_figure():
    assert settings.printed(LOG, "undershoot_mv") == pytest.approx(1524.31)
    assert settings.printed(LOG, "peak_v") == pytest.approx(2.3601)
    assert settings.printed(LOG, "before") == pytest.approx(1.0998)


@pytest.mark.parametrize("text", [
    LOG.replace("undershoot_mv = 1524.31\n", ""),
    LOG + "undershoot_mv = 12.0\n",
    LOG.replace("1524.31", ""),
    LOG.replace("1524.31", "1524.3l"),
])
def test_printed_missing_doubled_or_garbled_fails(text):
    with pytest.raises(settings.SettingError):
        settings.printed(text, "undershoot_mv")


def test_patch_that_matches_nothing_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "ldo_core.spice").write_text("xcb VBAT B sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n")
    with pytest.raises(settings.SettingError):
        settings.patch(str(tmp_path), [settings.cb(31.5)])


def test_patch_replaces_the_named_device(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "ldo_core.spice").write_text(settings.CB + "\n")
    settings.patch(str(tmp_path), [settings.cb(31.5)])
    assert "w=31.5 l=31.5" in (tmp_path / "cells" / "ldo_core.spice").read_text()
