import math
import os
import random
import re

import numpy as np
import pytest

import fit_model as fit

UT = fit.BOLTZMANN_OVER_Q * 300.15


CORE_WIRES = """.subckt ldo_core VBAT VSS VREF FB VOUT PG
X0 a g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
Cw0 b VBAT 100f
Cw1 VSS b 50f
Cw2 b PG 30f
Cw3 b xea_mirror_out 20f
C4 a VOUT 22f
C5 a VSS 60f
C6 PG VSS 175f
C7 VOUT xslew_sense 45f
.ends ldo_core
.subckt ldo_bias VBAT VSS
C0 b VSS 1p
.ends ldo_bias
"""


# drawn core wiring

def test_core_wiring_sums_each_parameter(tmp_path):
    added = fit.core_wiring(netlist(tmp_path))
    assert added["cb_total"] == pytest.approx(150e-15)
    assert added["buf_cgs"] == pytest.approx(30e-15)
    assert added["cas_ca"] == pytest.approx(60e-15)
    assert added["cc_fixed"] == pytest.approx(22e-15)
    assert added["pg_wire"] == pytest.approx(175e-15)
    assert added["sense_cap"] == pytest.approx(45e-15)


def test_schematic_core_adds_no_wiring(tmp_path):
    added = fit.core_wiring(netlist(tmp_path, ".subckt ldo_core VBAT VSS\nX0 a b VSS VSS n w=1 l=1\n.ends\n"))
    assert set(added.values()) == {0.0}


def test_garbled_capacitor_fails(tmp_path):
    with pytest.raises(fit.SimError, match="unreadable"):
        fit.core_wiring(netlist(tmp_path, CORE_WIRES.replace("100f", "lots")))


def test_netlist_without_core_fails(tmp_path):
    with pytest.raises(fit.SimError, match="no ldo_core"):
        fit.core_wiring(netlist(tmp_path, ".subckt ldo_bias VBAT VSS\n.ends\n"))


def test_top_level_keeps_its_own_lines():
    text = fit.top_level(fit.ROOT)
    assert ".include" not in text
    assert re.search(r"^\.subckt ldo ", text, re.M)


def test_gate_wiring_is_the_two_estimates():
    assert fit.estimated_gate_wiring(fit.ROOT) == pytest.approx(220e-15)


# known curves fitted back

def test_least_squares_recovers_an_exponential():
    x = np.linspace(0, 2, 40)
    y = 3.0 * np.exp(-1.7 * x)
    params, cost = fit.least_squares_fit(lambda p: p[0] * np.exp(-p[1] * x) - y, [1.0, 1.0])
    assert params == pytest.approx([3.0, 1.7], rel=1e-6)
    assert cost < 1e-15


def test_least_squares_scales_tiny_parameters():
    x = np.linspace(0, 2, 40)
    y = 2e-12 * np.exp(-1.7 * x)
    params, _ = fit.least_squares_fit(lambda p: (p[0] * np.exp(-p[1] * x) - y) / 1e-12, [1e-12, 1.0],
                                      scale=[1e-12, 0.1])
    assert params == pytest.approx([2e-12, 1.7], rel=1e-6)


def test_least_squares_keeps_to_its_bounds():
    x = np.linspace(0, 2, 40)
    y = 3.0 * np.exp(-1.7 * x)
    params, cost = fit.least_squares_fit(lambda p: p[0] * np.exp(-p[1] * x) - y, [1.0, 1.0],
                                         upper=[2.0, np.inf])
    assert params[0] <= 2.0
    assert cost > 1e-3


def test_least_squares_start_outside_bounds_fails():
    with pytest.raises(fit.SimError):
        fit.least_squares_fit(lambda p: p, [1.0], lower=[2.0])


def test_pass_fit_recovers_its_own_law():
    truth = [0.0177, 1.03, 1.79, 3.1, 0.083, 0.0196]
    vsg = np.round(np.arange(0.3, 1.601, 0.01), 4)
    curves = {vsd: (vsg, fit.pass_law(truth, vsg, vsd, UT)) for vsd in (1.9, 1.2)}
    cap_vsg = np.linspace(0.5, 1.3, 13)
    cgd = np.full(cap_vsg.size, 2.9e-12)
    cgs = 7.9e-12 + 7.4e-12 / (1 + np.exp(-(cap_vsg - 1.0) / 0.15))
    data = {"curves": curves, "cap_vsg": cap_vsg, "cgg": cgs + cgd, "cgd": cgd, "cdd": cgd + 5e-12}
    fitted, rms = fit.fit_pass(data, UT)
    assert rms < 1e-4
    for name, value in zip(["pass_ispec", "pass_vt", "pass_n", "pass_theta", "pass_lambda", "pass_dibl"], truth):
        assert fitted[name] == pytest.approx(value, rel=2e-3), name
    assert fitted["pass_cgs0"] == pytest.approx(7.9e-12, rel=1e-3)
    assert fitted["pass_cgs1"] == pytest.approx(7.4e-12, rel=1e-3)
    assert fitted["pass_cdrain"] == pytest.approx(5e-12, rel=1e-6)


def test_follower_fit_recovers_gain_and_offset():
    truth = [6.8e-4, 0.978, 0.6, 1.4]
    rows = []
    for vpg_offset in np.linspace(0.7, 1.1, 9):
        for vb in np.linspace(0.6, 1.6, 11):
            vpg = truth[1] * vb + vpg_offset
            current = fit.follower_law(truth, vb, vpg, UT)
            rows.append((vb, vpg, current, 28e-6))
    fitted, rms = fit.fit_follower(np.array(rows), UT)
    assert rms < 1e-4
    assert fitted["buf_gain"] == pytest.approx(0.978, rel=1e-4)
    assert fitted["buf_ispec"] == pytest.approx(6.8e-4, rel=1e-3)
    # offset and output conductance are those of the true law at the pull-up current
    u0 = 2 * math.log(math.expm1(math.sqrt(28e-6 / 6.8e-4)))
    assert fitted["buf_offset"] == pytest.approx(0.6 + u0 * 1.4 * UT, abs=1e-4)
    assert fitted["buf_gout"] == pytest.approx(6.8e-4 * fit.ekv_slope(u0) / (1.4 * UT), rel=1e-3)


def test_amplifier_fit_recovers_tail_and_sinks():
    truth = [1.93, 0.3e-3, 0.1e-6, 0.77e-6, 0.81, 20e-9]
    fb = np.arange(0.3, 0.9001, 0.004)
    sweeps = []
    for load, extra in fit.EA_CASES:
        tail = load / fit.TAIL_RATIO + 2 * extra
        sink = load / fit.TRACK_RATIO + extra
        current = fit.ea_current(truth, 0.6 - fb, tail, sink, load / fit.TRACK_RATIO, UT)
        sweeps.append(np.column_stack([fb, -current]))
    out = np.column_stack([np.linspace(0.8, 1.8, 51), -1e-10 * np.linspace(0.8, 1.8, 51)])
    fitted, rms = fit.fit_ea({"sweeps": sweeps, "out": out}, UT)
    assert rms < 1e-3
    assert fitted["ea_n"] == pytest.approx(1.93, rel=1e-2)
    assert fitted["ea_itail0"] == pytest.approx(0.1e-6, rel=1e-2)
    assert fitted["ea_isink"] == pytest.approx(0.77e-6, rel=1e-2)
    assert fitted["ea_kret"] == pytest.approx(0.81, rel=1e-2)
    assert fitted["ea_gout"] == pytest.approx(1e-10, rel=1e-6)


def test_division_fit_recovers_the_cascode():
    ispec, n, tau, ca, loss = 3.8e-6, 0.77, 0.5e-6, 0.45e-12, 0.9
    cases = []
    freq = np.logspace(np.log10(3e3), 9, 61)
    for current in (0.8e-6, 1.6e-6, 3.4e-6, 9.7e-6, 27.6e-6):
        u = 2 * np.log(np.expm1(np.sqrt(current / ispec)))
        gm = ispec * fit.ekv_slope(u) / (n * UT)
        z, h = fit.division_response([gm, tau, ca, loss * current], 2 * np.pi * freq)
        cases.append({"load": current, "icas": current, "va": 0.39, "freq": freq, "h": h, "z": z})
    fitted, per_load, rms = fit.fit_division(cases, UT)
    assert fitted["cas_ispec"] == pytest.approx(ispec, rel=1e-3)
    assert fitted["cas_n"] == pytest.approx(n, rel=1e-3)
    assert fitted["cas_tau"] == pytest.approx(tau, rel=1e-3)
    assert fitted["cas_ca"] == pytest.approx(ca, rel=1e-3)
    assert fitted["cas_kloss"] == pytest.approx(loss, rel=1e-3)


# slew assist

def slope_data(gain, threshold, bound, lag, sense_cap=1e-12, shift=0.0, rising=0.0, charge=0.0):
    """Currents of an ideal slope path at the ends of the fit's ramps and on its parabola."""
    points, ends, start = fit.slope_ramps()
    time = np.arange(0, start + 1e-6, 0.5e-9)
    tables = []
    for sns in fit.SLOPE_SNS:
        law = (gain, threshold + shift * sns * fit.SNS_RATIO, bound)
        vout = np.interp(time, *zip(*points))
        slope = -np.gradient(vout, time)
        fall = fit.slope_law(law, sense_cap * np.clip(slope, 0, None))
        fall += rising * fit.slope_law(law, sense_cap * np.clip(-slope, 0, None))
        lagged = fit.lagged(time, fall, lag)
        if charge:
            trip = fit.lagged(time, 1 / (1 + np.exp(-np.clip((sense_cap * np.clip(slope, 0, None) - law[1])
                                                             / fit.SLOPE_WIDTH, -80, 80))), lag)
            lagged = lagged + charge * np.clip(np.gradient(trip, time), 0, None)
        tables.append(np.column_stack([time, -lagged]))
    return {"slope": tables, "ends": ends, "parabola": start}


def test_slope_fit_recovers_gain_threshold_bound_and_lag():
    data = slope_data(4.0, 1.1e-6, 10e-6, 8e-9, shift=0.4e-3)
    fitted, lag = fit.fit_slope(data, 1e-12)
    assert fitted["slope_gfall"] == pytest.approx(4.0, rel=0.1)
    assert fitted["slope_ifall"] == pytest.approx(1.1e-6, rel=0.1)
    assert fitted["slope_ifmax"] == pytest.approx(10e-6, rel=0.05)
    assert fitted["slope_kfall"] == pytest.approx(0.4e-3, rel=0.1)
    assert fitted["slope_tlag"] + fit.INPUT_LAG == pytest.approx(8e-9, rel=0.15)
    assert lag > 0


def test_slope_fit_sees_a_doubled_lag():
    short = fit.fit_slope(slope_data(4.0, 1e-6, 10e-6, 10e-9), 1e-12)[0]["slope_tlag"]
    long = fit.fit_slope(slope_data(4.0, 1e-6, 10e-6, 20e-9), 1e-12)[0]["slope_tlag"]
    assert (long + fit.INPUT_LAG) / (short + fit.INPUT_LAG) == pytest.approx(2.0, rel=0.15)


def test_silent_slope_path_fails():
    data = slope_data(4.0, 1e-6, 10e-6, 8e-9)
    data["slope"] = [np.column_stack([t[:, 0], 0 * t[:, 1]]) for t in data["slope"]]
    with pytest.raises(fit.SimError, match="no current"):
        fit.fit_slope(data, 1e-12)


def test_slope_path_that_sinks_on_a_rising_output_fails():
    with pytest.raises(fit.SimError, match="rising"):
        fit.fit_slope(slope_data(4.0, 1e-6, 10e-6, 8e-9, rising=1.0), 1e-12)


def test_sense_capacitance_reads_the_drawn_capacitor(tmp_path):
    corner = fit.Corner.__new__(fit.Corner)
    corner.cells = str(tmp_path)
    (tmp_path / "ldo_slope.spice").write_text(
        ".subckt ldo_slope VOUT SENSE\nxsense VOUT SENSE sky130_fd_pr__cap_mim_m3_1 w=20 l=25\n.ends\n")
    corner.header = ".include parameters_cap_high.spice"
    assert fit.sense_capacitance(corner) == pytest.approx(2.23e-15 * 500)
    corner.header = ".include parameters_cap_low.spice"
    assert fit.sense_capacitance(corner) == pytest.approx(1.78e-15 * 500)
    (tmp_path / "ldo_slope.spice").write_text(".subckt ldo_slope VOUT SENSE\n.ends\n")
    with pytest.raises(fit.SimError, match="MIM"):
        fit.sense_capacitance(corner)


# worst and best picks do not depend on the order of their inputs

def test_undershoot_does_not_depend_on_sample_order():
    time = np.linspace(0, 40e-6, 4001)
    vout = 1.1 - 0.63 * np.exp(-((time - 6e-6) / 0.3e-6) ** 2)
    forward = fit.worst_undershoot(time, vout, 5e-6, 40e-6)
    backward = fit.worst_undershoot(time[::-1], vout[::-1], 5e-6, 40e-6)
    assert forward == backward
    assert forward == pytest.approx(0.63, abs=1e-4)


def test_best_fit_is_the_same_in_either_order():
    candidates = [(np.array([1.0, 2.0]), 0.5), (np.array([0.5, 3.0]), 0.1), (np.array([0.4, 3.0]), 0.1),
                  (np.array([9.0, 9.0]), 7.0)]
    forward = fit.best_fit(candidates)
    backward = fit.best_fit(candidates[::-1])
    assert forward[1] == backward[1] == 0.1
    assert np.array_equal(forward[0], backward[0])
    assert np.array_equal(forward[0], [0.4, 3.0])


def test_crossing_finds_both_edges_in_either_order():
    x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert fit.crossing(x, y, 1.0) == pytest.approx([0.5, 2.5])
    assert fit.crossing(x[::-1], y[::-1], 1.0) == pytest.approx([0.5, 2.5])


# missing or garbled simulation output fails

def test_missing_figure_raises():
    with pytest.raises(fit.SimError, match="undershoot_mv"):
        fit.parse_figures("overshoot_mv = 12.0\n", ["undershoot_mv"])


def test_garbled_figure_raises():
    with pytest.raises(fit.SimError):
        fit.parse_figures("undershoot_mv = nan\n", ["undershoot_mv"])
    with pytest.raises(fit.SimError):
        fit.parse_figures("undershoot_mv = $&undershoot\n", ["undershoot_mv"])


def test_garbled_table_raises(tmp_path):
    path = tmp_path / "curve.dat"
    path.write_text(" 1.0 2.0 1.0 3.0\n 2.0 2.5 2.0 oops\n")
    with pytest.raises(fit.SimError, match="unreadable"):
        fit.read_table(str(path))
    path.write_text(" 1.0 2.0 1.0 3.0\n 2.0 2.5\n")
    with pytest.raises(fit.SimError, match="ragged"):
        fit.read_table(str(path))
    path.write_text("")
    with pytest.raises(fit.SimError, match="empty"):
        fit.read_table(str(path))
    with pytest.raises(fit.SimError, match="missing"):
        fit.read_table(str(tmp_path / "absent.dat"))


def test_table_reads_wrdata_columns(tmp_path):
    path = tmp_path / "curve.dat"
    path.write_text(" 1.0 2.0 1.0 3.0\n 2.0 2.5 2.0 3.5\n")
    assert fit.read_table(str(path)).tolist() == [[1.0, 2.0, 3.0], [2.0, 2.5, 3.5]]


def test_failing_deck_raises(tmp_path):
    deck = "broken\nr1 a 0 1k\nxmissing a 0 no_such_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(fit.SimError):
        fit.run_deck(str(tmp_path), "broken", deck, ["anything"])


def test_deck_without_its_figure_raises(tmp_path):
    deck = "quiet\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"other = 1\"\n.endc\n.end\n"
    with pytest.raises(fit.SimError, match="undershoot_mv"):
        fit.run_deck(str(tmp_path), "quiet", deck, ["undershoot_mv"])


def test_deck_with_its_figure_passes(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\necho \"half_v = $&half\"\n.endc\n.end\n"
    assert fit.run_deck(str(tmp_path), "divider", deck, ["half_v"])["half_v"] == pytest.approx(0.5)


def netlist(folder, body=CORE_WIRES):
    path = folder / "cells.spice"
    path.write_text(body)
    return str(path)


def test_missing_header_exits_non_zero(tmp_path):
    assert fit.main([str(tmp_path / "absent.spice"), "--netlist", netlist(tmp_path), "--out", str(tmp_path / "run")]) != 0


def test_header_of_another_process_exits_non_zero(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".include /pdk/continuous/parameters_fet_ff.spice\n")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert fit.main([str(header), "--netlist", netlist(tmp_path), "--out", str(tmp_path / "run")]) != 0


def test_missing_cells_exit_non_zero(tmp_path):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
    header = tmp_path / "header.spice"
    header.write_text("".join(f".include {kit}/{name}.spice\n" for name in (
        "continuous/parameters_fet_tt", "continuous/models_global", "continuous/models_fet",
        "corners/tt")))
    header = str(header)
    empty = tmp_path / "main"
    (empty / "cells").mkdir(parents=True)
    (empty / "benches").mkdir()
    assert fit.main([header, "--netlist", netlist(tmp_path), "--out", str(tmp_path / "run"), "--main", str(empty)]) != 0


def test_foreign_run_folder_is_left_alone(tmp_path):
    folder = tmp_path / "keep"
    folder.mkdir()
    (folder / "notes.txt").write_text("mine")
    header = tmp_path / "header.spice"
    header.write_text(".include /pdk/continuous/parameters_fet_tt.spice\n")
    assert fit.main([str(header), "--netlist", netlist(tmp_path), "--out", str(folder)]) != 0
    assert (folder / "notes.txt").read_text() == "mine"


@pytest.mark.parametrize("text, value", [("1.5e-15", 1.5e-15), ("22f", 22e-15), ("3.2meg", 3.2e6),
                                          ("2m", 2e-3), ("10", 10.0), ("4.7pF", 4.7e-12)])
def test_spice_numbers(text, value):
    assert fit.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(ValueError):
        fit.spice_number("1.2.3p")


# replicas

PASS_TRUTH = [0.0177, 1.03, 1.79, 3.1, 0.083, 0.0196]


def replica_data(ratio, shift, limit):
    vsg = np.arange(0.7, 1.3, 0.005)
    ipass = fit.pass_law(PASS_TRUTH, vsg, 1.9, UT)
    current = fit.pass_law(PASS_TRUTH, vsg + shift, 1.9, UT) / ratio
    return vsg, ipass, fit.clipped(current, limit)


def test_replica_fit_recovers_ratio_shift_and_limit():
    vsg, ipass, current = replica_data(6000, 0.04, 3e-6)
    ratio, shift, limit, rms = fit.fit_replica(lambda v: fit.pass_law(PASS_TRUTH, v, 1.9, UT), vsg, ipass, current)
    assert ratio == pytest.approx(6000, rel=1e-3)
    assert shift == pytest.approx(0.04, abs=1e-4)
    assert limit == pytest.approx(3e-6, rel=1e-3)
    assert rms < 1e-6


def test_replica_fit_sees_a_tenfold_width():
    law = lambda v: fit.pass_law(PASS_TRUTH, v, 1.9, UT)
    narrow = fit.fit_replica(law, *replica_data(6000, 0.0, 1.0))
    wide = fit.fit_replica(law, *replica_data(600, 0.0, 1.0))
    assert narrow[0] / wide[0] == pytest.approx(10, rel=1e-3)


def test_replica_fit_needs_points_in_the_load_range():
    vsg, ipass, current = replica_data(6000, 0.0, 3e-6)
    with pytest.raises(fit.SimError, match="too few"):
        fit.fit_replica(lambda v: v, vsg, ipass * 1e-6, current)


def test_replica_lines_are_taken_in_order():
    lines = fit.replica_lines(fit.ROOT)
    assert [line.split()[0] for line in lines] == fit.REPLICA_DEVICES


def test_missing_replica_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "ldo.spice").write_text(".subckt ldo VBAT\nxpass d g s s p w=1 l=1\n.ends\n")
    with pytest.raises(fit.SimError, match="xrpg"):
        fit.replica_lines(str(tmp_path))


def test_spice_settings_follow_the_configuration(tmp_path):
    config = tmp_path / "ldo.toml"
    config.write_text('[spice]\nosdi = ["build/model/ldo.osdi"]\ninit = ["optran 1 1 1 100n 150u 0"]\n')
    lines = fit.spice_settings(str(config))
    assert lines == ["set num_threads=1", f"osdi {os.path.join(fit.ROOT, 'build/model/ldo.osdi')}",
                     "optran 1 1 1 100n 150u 0"]


def test_standalone_init_names_its_own_model(tmp_path):
    config = tmp_path / "ldo.toml"
    config.write_text('[spice]\nosdi = ["elsewhere.osdi"]\ninit = ["optran 1 1 1 100n 150u 0"]\n')
    folder = fit.standalone_init(str(tmp_path), str(config), "/models/ldo.osdi")
    text = open(os.path.join(folder, ".spiceinit")).read()
    assert text == "set num_threads=1\nosdi /models/ldo.osdi\noptran 1 1 1 100n 150u 0\n"


def test_block_init_sets_one_thread_alone(tmp_path, monkeypatch):
    given = tmp_path / "given"
    given.mkdir()
    (given / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\noptran 1 1 1 100n 150u 0\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(given))
    folder = fit.block_init(str(tmp_path / "run"))
    assert open(os.path.join(folder, ".spiceinit")).read() == "set num_threads=1\n"


def test_lag_settles_to_the_target_with_its_time_constant():
    grid = np.linspace(0, 100e-9, 1001)
    out = fit.lagged(grid, np.full(grid.size, 1e-6), 10e-9)
    assert np.interp(10e-9, grid, out) == pytest.approx(1e-6 * (1 - math.exp(-1)), rel=1e-3)
    assert out[-1] == pytest.approx(1e-6, rel=1e-4)


def test_slope_fit_recovers_the_trip_charge():
    fitted, _ = fit.fit_slope(slope_data(2.0, 1e-6, 6e-6, 10e-9, charge=100e-15), 1e-12)
    assert fitted["slope_qkick"] == pytest.approx(100e-15, rel=0.2)
    plain, _ = fit.fit_slope(slope_data(2.0, 1e-6, 6e-6, 10e-9), 1e-12)
    assert plain["slope_qkick"] < 10e-15
