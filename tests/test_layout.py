import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("ldo_core_layout", Path(__file__).parent.parent / "layout" / "ldo_core.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def test_core_net_of_a_block_sorts_with_its_block():
    assert layout.net_order("xea_waking") == "xea.waking"
    assert layout.net_order("xsched_cmp1") == "xsched.cmp1"
    names = ["xsched.vcn_rep", "xsched_cmp1", "xsched.cmp1b", "xea.waking"]
    assert sorted(names, key=layout.net_order) == ["xea.waking", "xsched_cmp1", "xsched.cmp1b", "xsched.vcn_rep"]


def test_other_nets_keep_their_names():
    for net in ("fold_fb", "VBAT", "seg1", "xea.mirror", "xfoo_bar"):
        assert layout.net_order(net) == net
