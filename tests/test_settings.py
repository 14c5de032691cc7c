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
        settings.patch(str(tmp_path), [settings.mim("ldo_core.spice", "xcb", "VBAT B", 27.2, 15.6)])


def test_patch_that_matches_twice_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    line = "xcb VBAT B sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2\n"
    (tmp_path / "cells" / "ldo_core.spice").write_text(line + line)
    with pytest.raises(settings.SettingError):
        settings.patch(str(tmp_path), [settings.mim("ldo_core.spice", "xcb", "VBAT B", 27.2, 15.6)])


def test_patch_replaces_the_named_device(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "ldo_core.spice").write_text("xcb VBAT B sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2\n")
    settings.patch(str(tmp_path), [settings.mim("ldo_core.spice", "xcb", "VBAT B", 27.2, 15.6)])
    assert "w=15.6 l=15.6" in (tmp_path / "cells" / "ldo_core.spice").read_text()


def test_every_setting_matches_the_committed_cells(tmp_path):
    import shutil
    for name, entry in settings.SETTINGS.items():
        changes = entry[2]
        folder = tmp_path / name
        shutil.copytree(settings.ROOT + "/cells", folder / "cells")
        settings.patch(str(folder), changes)


def test_moved_switch_points_are_held_where_they_moved():
    assert {"iload": "280u", "segs": "2"} in settings.loop_points("b_points_double")
    assert {"iload": "140u", "segs": "2"} in settings.loop_points("committed")
    assert {"iload": "140u", "segs": "2"} not in settings.loop_points("b_points_half")
