import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import measure
import startcal
from startcal import ModelError

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def ideal():
    return json.loads((CASES / "model_figures.json").read_text())


@pytest.fixture
def checked(ideal):
    return startcal.check_figures(ideal)


# equations

def test_set_resistance():
    assert startcal.set_resistance(7670, 1.0) == pytest.approx(7670)
    assert startcal.set_resistance(7670, 1.25) == pytest.approx(9587.5)
    assert startcal.set_resistance(7670, 0.8) == pytest.approx(6136)


def test_reference_current():
    assert startcal.reference_current(0.6, 6000) == pytest.approx(100e-6)
    assert startcal.reference_current(0.6, 6000, 1.0) == pytest.approx(0.601 / 6000)
    assert startcal.reference_current(0.6, 6000, -1.0) == pytest.approx(0.599 / 6000)


def test_dac_and_master_current():
    assert startcal.dac_current(182e-6, 28, 2 / 13) == pytest.approx(28 * 28e-6)
    assert startcal.dac_current(182e-6, 28, 2 / 13, 0.5) == pytest.approx(14 * 28e-6)
    assert startcal.dac_current(182e-6, 28, 4 / 13) == pytest.approx(56 * 28e-6)
    assert startcal.master_current(78e-6, 22e-6) == pytest.approx(100e-6)
    assert startcal.master_current(78e-6, 22e-6, 1.01) == pytest.approx(78.78e-6 + 22e-6)


def test_lsb_and_bit_weights(checked):
    assert startcal.lsb_pct(checked["dac_gain"], checked["dac_copy"]) == pytest.approx(100 / 182)
    assert startcal.lsb_pct(checked["dac_gain"], 1 / 13) == pytest.approx(50 / 182)
    assert startcal.bit_weights(checked["dac_gain"]) == pytest.approx([2**bit / 28 for bit in range(7)])
    assert startcal.code_bits([5])[0].tolist() == [1, 0, 1, 0, 0, 0, 0]


def test_fold_rext_and_threshold():
    assert startcal.fold_current(100e-6, 80e-6, 1.0, 0.001) == pytest.approx(100e-6 - 0.08e-6)
    assert startcal.fold_current(100e-6, 80e-6, 1.02, 0.0) == pytest.approx(102e-6)
    assert startcal.rext_voltage(100e-6, 6000) == pytest.approx(0.6)
    assert startcal.comparator_threshold(0.6, 0.5) == pytest.approx(0.6005)
    assert startcal.comparator_threshold(0.6, -0.5) == pytest.approx(0.5995)


def test_error_and_noise():
    assert startcal.error_pct(103e-6, 100e-6) == pytest.approx(3.0)
    assert startcal.error_pct(97e-6, 100e-6) == pytest.approx(-3.0)
    assert startcal.noise_rss({"a": 3.0, "b": 4.0}) == pytest.approx(5.0)
    assert startcal.noise_rss({"a": 4.0, "b": 3.0, "c": 0.0}) == pytest.approx(5.0)


# search

def test_sar_finds_last_code_below_threshold():
    ramp = 1e-3 * np.arange(128)
    assert startcal.sar_search(ramp, 50.5e-3)[0] == 50
    assert startcal.sar_search(ramp, 50.0e-3)[0] == 49
    assert startcal.sar_search(ramp, -1.0)[0] == 0
    assert startcal.sar_search(ramp, 1.0)[0] == 127


def test_sar_rows_are_independent():
    ramp = 1e-3 * np.arange(128)
    rows = np.vstack([ramp, ramp])
    assert startcal.sar_search(rows, np.array([20.5e-3, 90.5e-3])).tolist() == [20, 90]
    assert startcal.sar_search(rows, np.array([90.5e-3, 20.5e-3])).tolist() == [90, 20]


def test_sar_takes_one_threshold_a_decision():
    ramp = 1e-3 * np.arange(128)
    # the first decision sees a threshold above code 64 and keeps bit 6; the rest sit at 50.5
    thresholds = np.array([[70e-3] + [50.5e-3] * 6])
    assert startcal.sar_search(ramp, thresholds)[0] == 64
    thresholds = np.array([[50.5e-3] * 6 + [1.0]])
    assert startcal.sar_search(ramp, thresholds)[0] == 51


def test_sar_follows_a_missing_step():
    # bit 6 adds nothing: the search keeps it and settles below 64 plus the rest
    levels = 1e-3 * (np.arange(128) - 64 * (np.arange(128) >= 64))
    assert startcal.sar_search(levels, 70.5e-3)[0] == 127


# calibration, known answer for the ideal figures

def ideal_code(figures, offset_mv=0.0, half=1 / 364):
    i_r = 0.6 / (260 * 59 / 2)
    # 6000 I_R (1 + (c - 182 h) / 182) < 0.6 + offset
    limit = ((0.6 + 1e-3 * offset_mv) / (6000 * i_r) - 1) * 182 + 182 * half
    return math.ceil(limit) - 1, i_r


def test_calibration_rounds(checked):
    code, i_r = ideal_code(checked)
    result = startcal.calibrate(checked)
    assert result["code"] == code == 51
    assert result["i_out"] == pytest.approx(i_r * (1 + 51 / 182))
    assert abs(startcal.error_pct(result["i_out"], 100e-6)) < 100 / 182 / 2


def test_calibration_truncates_without_half_lsb(checked):
    checked["half_fraction"] = 1e-9
    assert startcal.calibrate(checked)["code"] == ideal_code(checked, half=1e-9)[0] == 50


def test_comparator_offset_sign(checked):
    checked["offset_mean_mv"] = 3.0
    assert startcal.calibrate(checked)["code"] == ideal_code(checked, 3.0)[0] == 52
    checked["offset_mean_mv"] = -3.0
    assert startcal.calibrate(checked)["code"] == ideal_code(checked, -3.0)[0] == 49


def test_copy_ratios_move_the_code(checked):
    checked["master_copy_ratio"] = 1.01
    assert startcal.calibrate(checked)["code"] < 51
    checked["master_copy_ratio"] = 1.0
    checked["output_ratio"] = np.full(128, 1.01)
    result = startcal.calibrate(checked)
    assert result["code"] == 51
    assert startcal.error_pct(result["i_out"], 100e-6) > 0.9
    # a replica that reads high trims the outputs low
    checked["output_ratio"] = np.ones(128)
    checked["replica_ratio"] = np.full(128, 1.02)
    assert startcal.calibrate(checked)["code"] < 51


def test_ratios_are_read_at_the_code_in_use(checked):
    ratio = np.ones(128)
    ratio[51] = 1.01
    checked["output_ratio"] = ratio
    i_r = 0.6 / (260 * 59 / 2)
    assert startcal.calibrate(checked)["i_out"] == pytest.approx(1.01 * i_r * (1 + 51 / 182))
    assert startcal.untrimmed_output(checked, 50) == pytest.approx(i_r * (1 + 50 / 182))


def test_untrimmed_output(checked):
    i_r = 0.6 / (260 * 59 / 2)
    checked["output_ratio"] = np.full(128, 0.99)
    assert startcal.untrimmed_output(checked, 127) == pytest.approx(0.99 * i_r * (1 + 127 / 182))
    checked["output_ratio"] = np.ones(128)
    assert startcal.untrimmed_output(checked, 0) == pytest.approx(i_r)
    assert startcal.untrimmed_output(checked, 127) == pytest.approx(i_r * (1 + 127 / 182))
    assert startcal.untrimmed_output(checked, 64, rspread=1.25) == pytest.approx(i_r / 1.25 * (1 + 64 / 182))
    # the corner's own resistor against the typical one
    checked["r_set_ohm"] = 7670 * 1.1
    assert startcal.untrimmed_output(checked, 0) == pytest.approx(i_r / 1.1)
    assert startcal.untrimmed_output(checked, 0, typical=True) == pytest.approx(i_r)


def test_error_before_trim(checked):
    worst, code = startcal.error_before_trim(checked)
    assert code == 51
    i_r = 0.6 / (260 * 59 / 2)
    high = 100 * (i_r / 0.8 * (1 + 51 / 182) / 100e-6 - 1)
    low = 100 * (i_r / 1.25 * (1 + 51 / 182) / 100e-6 - 1)
    assert high > -low
    assert worst == pytest.approx(high)


def test_error_after_trim(checked):
    assert startcal.error_after_trim(checked) < 0.3
    # a typical resistor far below the range leaves code 0 and the excess current
    checked["r_set_typical_ohm"] = 150.0 * 59 / 2
    assert startcal.error_after_trim(checked) > 10


# mismatch

def drifting(checked, resistor, circuit=(1.0, 1.0, 1.0, 1.0)):
    """figures whose set resistor and outputs move with temperature: the output follows the resistor,
    and the circuit adds its own factor, the first at code 0 and the second at code 127, for cold then hot"""
    figures = dict(checked)
    for end, (ppd, high) in resistor.items():
        figures[f"r_ppd_{end}_ohm"] = ppd
        figures[f"r_high_{end}_ohm"] = high
    full_cal = resistor["cal"][0] + resistor["cal"][1]
    low, high = checked["hold_code0_cal_a"], checked["hold_code127_cal_a"]
    own = {"cal": (1.0, 1.0), "room": (1.0, 1.0), "cold": circuit[0:2], "hot": circuit[2:4]}
    for end, (ppd, rhigh) in resistor.items():
        follow = full_cal / (ppd + rhigh)
        figures[f"hold_code0_{end}_a"] = low * follow * own[end][0]
        figures[f"hold_code127_{end}_a"] = high * follow * own[end][1]
    return figures


RESISTOR = {"cal": (7000.0, 500.0), "room": (7000.0, 500.0), "cold": (6930.0, 570.0), "hot": (7080.0, 420.0)}


def test_resistor_drift(checked):
    figures = drifting(checked, RESISTOR)
    assert startcal.resistor_drift(figures, "cold") == pytest.approx(7500 / 7500)
    assert startcal.resistor_drift(figures, "hot") == pytest.approx(7500 / 7500)
    assert startcal.resistor_drift(figures, "cold", 0.0) == pytest.approx(7000 / 6930)
    assert startcal.resistor_drift(figures, "hot", 0.0) == pytest.approx(7000 / 7080)
    assert startcal.resistor_drift(figures, "hot", 2.0) == pytest.approx(8000 / 7920)
    assert startcal.resistor_drift(figures, "cold", 2.0) == pytest.approx(8000 / 8070)


def test_circuit_drift_by_code(checked):
    # the reference part drifts +0.1% cold, the dac part +0.4%: the output's share grows with the code
    low = 1.001
    dac = 127 / 182
    high = (1.001 + 1.004 * dac) / (1 + dac)
    figures = drifting(checked, {end: (7670.0, 0.0) for end in ("cal", "room", "cold", "hot")}, (low, high, 1, 1))
    assert startcal.circuit_drift(figures, "cold", 0) == pytest.approx(1.001)
    assert startcal.circuit_drift(figures, "cold", 127) == pytest.approx(high)
    middle = startcal.circuit_drift(figures, "cold", 64)
    assert (1.001 + 1.004 * 64 / 182) / (1 + 64 / 182) == pytest.approx(middle, rel=1e-4)
    assert startcal.circuit_drift(figures, "hot", 64) == pytest.approx(1.0)
    assert startcal.circuit_drift(figures, "room", 64) == pytest.approx(1.0)
    assert startcal.drift_factor(figures, "cold", 64) == pytest.approx(middle)
    # the resistor's own drift is divided out, so a drifting resistor leaves the circuit's share alone
    both = drifting(checked, RESISTOR, (low, high, 1, 1))
    assert startcal.circuit_drift(both, "cold", 64) == pytest.approx(middle)
    assert startcal.drift_factor(both, "cold", 64, 0.0) == pytest.approx(middle * 7000 / 6930)


def test_read_ends(checked):
    assert startcal.read_ends(checked) == ["cold", "hot"]
    assert startcal.read_ends(dict(checked, temp_cal=-40.0)) == ["room", "hot"]
    assert startcal.read_ends(dict(checked, temp_cal=85.0)) == ["cold", "room"]


def test_relative_sheet_sigma(checked):
    assert startcal.relative_sheet_sigma(checked) == pytest.approx(math.hypot(0.0333, 0.0833))


def test_drift_widens_the_error_over_temperature(checked):
    flat, _ = startcal.monte_carlo(checked, 4000, 7)
    assert np.array_equal(flat[:, :, 1], flat[:, :, 0])
    assert np.array_equal(flat[:, :, 2], flat[:, :, 0])
    # rppd alone at its own temperature coefficient
    warm = drifting(checked, {"cal": (7670.0, 0.0), "room": (7670.0, 0.0), "cold": (7670 * (1 - 67 * 170e-6), 0.0),
                              "hot": (7670 * (1 + 58 * 170e-6), 0.0)})
    errors, _ = startcal.monte_carlo(warm, 4000, 7)
    assert errors[:, :, 1].mean() == pytest.approx(flat[:, :, 0].mean() + 100 * 67 * 170e-6, abs=0.02)
    assert errors[:, :, 2].mean() == pytest.approx(flat[:, :, 0].mean() - 100 * 58 * 170e-6, abs=0.02)
    assert startcal.error_3sigma_pct(errors) > startcal.error_3sigma_pct(flat) + 0.5
    # the circuit's own drift with an ideal resistor
    own, _ = startcal.monte_carlo(drifting(checked, {end: (7670.0, 0.0) for end in ("cal", "room", "cold", "hot")},
                                           (1.0, 1.0, 1.004, 1.004)), 4000, 7)
    assert own[:, :, 2].mean() == pytest.approx(flat[:, :, 0].mean() + 0.4, abs=0.02)
    assert np.array_equal(own[:, :, 1], flat[:, :, 1])
    # a cancelled first-order coefficient spreads with the rhigh sheet
    cancel = drifting(checked, {"cal": (7100.0, 570.0), "room": (7100.0, 570.0),
                                "cold": (7100 * (1 - 67 * 170e-6), 570 + 7100 * 67 * 170e-6),
                                "hot": (7100 * (1 + 58 * 170e-6), 570 - 7100 * 58 * 170e-6)})
    narrow, _ = startcal.monte_carlo(cancel, 4000, 7)
    wide, _ = startcal.monte_carlo(dict(cancel, rhigh_sheet_sigma_pct=30.0), 4000, 7)
    assert np.abs(narrow[:, :, 1] - narrow[:, :, 0]).max() > 0.05
    assert np.abs(wide[:, :, 1] - wide[:, :, 0]).max() > np.abs(narrow[:, :, 1] - narrow[:, :, 0]).max()


def test_cold_calibration_reads_room_temperature(checked):
    # calibrated at -40 C, the part is read at 27 and 85 C, where the room reading moves most
    figures = drifting(dict(checked, temp_cal=-40.0),
                       {"cal": (7670.0, 0.0), "cold": (7670.0, 0.0), "room": (7670 * 0.997, 0.0),
                        "hot": (7670 * 0.999, 0.0)})
    errors, _ = startcal.monte_carlo(figures, 2000, 7)
    assert errors.shape == (2000, 4, 3)
    assert errors[:, :, 1].mean() - errors[:, :, 0].mean() == pytest.approx(100 * (1 / 0.997 - 1), abs=0.01)
    assert errors[:, :, 2].mean() - errors[:, :, 0].mean() == pytest.approx(100 * (1 / 0.999 - 1), abs=0.01)


def test_yield_needs_every_output():
    assert startcal.yield_pct([[0, 0, 0, 2.9], [2.9, 0, 0, 0]]) == 100
    assert startcal.yield_pct([[[0, 0], [0, 0]], [[0, 3.1], [0, 0]]]) == 50
    assert startcal.yield_pct([[0, 0, 0, 3.1], [0, 0, 0, 0]]) == 50
    assert startcal.yield_pct([[0, 0, 0, 0], [3.1, 0, 0, 0]]) == 50
    assert startcal.yield_pct([[-3.1, 0, 0, 0], [0, 0, 0, 0]]) == 50


def test_error_3sigma_of_a_gaussian():
    errors = np.random.default_rng(1).standard_normal((250000, 4))
    assert startcal.error_3sigma_pct(errors) == pytest.approx(3.0, abs=0.05)
    assert startcal.error_3sigma_pct(-2 * errors) == pytest.approx(6.0, abs=0.1)


def test_monte_carlo_repeats_and_grows_with_spread(checked):
    first, codes = startcal.monte_carlo(checked, 4000, 7)
    again, _ = startcal.monte_carlo(checked, 4000, 7)
    assert np.array_equal(first, again)
    assert first.shape == (4000, 4, 3)
    assert codes.min() >= 0 and codes.max() <= 127
    wide = dict(checked, replica_sigma_pct=2.0)
    assert startcal.error_3sigma_pct(startcal.monte_carlo(wide, 4000, 7)[0]) > startcal.error_3sigma_pct(first)
    assert startcal.yield_pct(startcal.monte_carlo(wide, 4000, 7)[0]) < startcal.yield_pct(first)


def test_monte_carlo_uses_every_spread(checked):
    base = startcal.error_3sigma_pct(startcal.monte_carlo(checked, 4000, 3)[0])
    for name, value in (("offset_sigma_mv", 10.0), ("fold_sigma_pct", 2.0), ("dac_unit_sigma_pct", 40.0),
                        ("decision_noise_mv", 10.0)):
        wide = dict(checked, **{name: value})
        assert startcal.error_3sigma_pct(startcal.monte_carlo(wide, 4000, 3)[0]) > base, name


def test_summary(ideal):
    result = startcal.summary(ideal, 2000, 5)
    assert result["code_model"] == 51
    assert result["drift_cold_pct"] == pytest.approx(0.0) and result["circuit_drift_hot_pct"] == pytest.approx(0.0)
    assert result["noise_pa"] == pytest.approx(5.0)
    assert result["yield_pct"] > 99
    assert result["error_3sigma_pct"] < 3


# figures that must fail

@pytest.mark.parametrize("name", startcal.SPREADS)
def test_zero_spread_fails(ideal, name):
    ideal[name] = 0.0
    with pytest.raises(ModelError, match="spread"):
        startcal.check_figures(ideal)


@pytest.mark.parametrize("name", startcal.SCALARS + startcal.TABLES + ("noise_pa",))
def test_missing_figure_fails(ideal, name):
    del ideal[name]
    with pytest.raises(ModelError):
        startcal.check_figures(ideal)


@pytest.mark.parametrize("value", ["0.25", None, float("nan"), float("inf"), True, [0.25]])
def test_garbled_figure_fails(ideal, value):
    ideal["replica_sigma_pct"] = value
    with pytest.raises(ModelError):
        startcal.check_figures(ideal)


def test_garbled_tables_fail(ideal):
    short = copy.deepcopy(ideal)
    short["dac_gain"] = short["dac_gain"][:127]
    flat = copy.deepcopy(ideal)
    flat["dac_gain"] = [0.0] * 128
    text = copy.deepcopy(ideal)
    text["dac_gain"][5] = "x"
    noise = copy.deepcopy(ideal)
    noise["noise_pa"] = {"dac": "4 pA"}
    ratio = copy.deepcopy(ideal)
    ratio["output_ratio"] = 1.0
    negative = copy.deepcopy(ideal)
    negative["replica_ratio"][40] = -1.0
    for figures in (short, flat, text, noise, ratio, negative):
        with pytest.raises(ModelError):
            startcal.check_figures(figures)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text('{"vref": 0.6,')
    with pytest.raises(ModelError):
        startcal.load_figures(path)


def test_figures_file_loads():
    assert startcal.load_figures(CASES / "model_figures.json")["rext"] == 6000


# measurements of the model's own benches

def test_parse_values():
    text = "Doing analysis at TEMP = 27.0 and TNOM = 27.0\ncode = 50\nfrozen_out1 = -9.99e-05\n"
    assert measure.parse_values(text) == {"code": 50.0, "frozen_out1": -9.99e-05}
    with pytest.raises(ModelError):
        measure.parse_values("offset_mv = nan\n")
    with pytest.raises(ModelError):
        measure.parse_values("offset_mv = 1.2.3\n")
    with pytest.raises(ModelError):
        measure.require({}, "code")


def test_failures_in_log():
    good = "Warning: source stepping failed\nNote: Transient op finished successfully\ncode = 5\n"
    assert measure.failures(good) == []
    assert measure.failures("Warning: singular matrix:  check node n.xref.xrset.nr1#i2\n") == []
    assert measure.failures("Error: singular matrix:  check node n.xref.xrset.nr1#i2\n")
    assert measure.failures("Error: no such vector i(vout1)\n")
    assert measure.failures("doAnalyses: TRAN:  Timestep too small\n")


def test_pair_offset_both_signs():
    # dI = g (vd + vos) at vd = 0 and at the step
    for vos in (0.7e-3, -0.7e-3):
        zero, step = 2e-4 * vos, 2e-4 * (1e-3 + vos)
        assert measure.pair_offset([zero], [step], 1e-3)[0] == pytest.approx(-vos)
    with pytest.raises(ModelError):
        measure.pair_offset([1e-6], [1e-6], 1e-3)


def test_fold_line():
    ratio, half = measure.fold_line(100e-6, 90e-6, 1.01 * (100e-6 - 0.2e-6), 1.01 * (90e-6 - 0.2e-6))
    assert ratio == pytest.approx(1.01)
    assert half == pytest.approx(0.2e-6)
    with pytest.raises(ModelError):
        measure.fold_line(100e-6, 90e-6, 90e-6, 99e-6)


def test_read_columns(tmp_path):
    table = tmp_path / "search.txt"
    table.write_text(" v-sweep  i(vout1)  v(rext) \n 0.0 -1.0e-4 0.55\n 1.0 -1.01e-4 0.56\n")
    columns = measure.read_columns(table)
    assert columns["i(vout1)"].tolist() == [-1.0e-4, -1.01e-4]
    assert columns["v(rext)"].tolist() == [0.55, 0.56]
    for text in (" a b\n1 2 3\n", " a b\n1 x\n", " a a\n1 2\n", " a b\n", " a b\n1 nan\n"):
        table.write_text(text)
        with pytest.raises(ModelError):
            measure.read_columns(table)
    with pytest.raises(ModelError):
        measure.read_columns(tmp_path / "missing.txt")


def test_spreads():
    assert measure.spread_pct([99.0, 101.0]) == pytest.approx(100 * math.sqrt(2) / 100)
    assert measure.spread_pct([-99.0, -101.0]) == pytest.approx(100 * math.sqrt(2) / 100)
    assert measure.sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    with pytest.raises(ModelError):
        measure.spread_pct([1.0])


def fake_kit(tmp_path):
    mos = tmp_path / "cornerMOSlv.lib"
    mos.write_text(".LIB mos_tt\n.ENDL mos_tt\n.LIB mos_tt_mismatch\n.ENDL mos_tt_mismatch\n")
    res = tmp_path / "cornerRES.lib"
    res.write_text(".LIB res_typ\n.param rsh_rhigh = 1360\n.param rsh_rppd  = 260.0\n.ENDL res_typ\n"
                   ".LIB res_wcs\n.param rsh_rhigh = 1700\n.param rsh_rppd  = 286.0\n.ENDL res_wcs\n"
                   ".LIB res_wcs_mismatch\n.ENDL\n")
    return mos, res


def test_statistical_header(tmp_path):
    mos, res = fake_kit(tmp_path)
    header = f"* tt\n.lib {mos} mos_tt\n.lib {res} res_wcs\n.option seed=1 \n.temp 27\n"
    text = measure.statistical_header(header, 99)
    assert f".lib {mos} mos_tt_mismatch" in text
    assert f".lib {res} res_wcs_mismatch" in text
    assert ".option seed=99" in text
    assert "seed=1 " not in text


def test_statistical_header_needs_the_kit_sections(tmp_path):
    mos, res = fake_kit(tmp_path)
    with pytest.raises(ModelError):
        measure.statistical_header(f".lib {mos} mos_ss\n", 1)
    with pytest.raises(ModelError):
        measure.statistical_header(".lib /nokit/cornerRES.lib res_typ\n", 1)


def test_kit_sheet(tmp_path):
    _, res = fake_kit(tmp_path)
    header = f".lib {res} res_wcs\n"
    assert measure.kit_sheet(header) == 286.0
    assert measure.kit_sheet(header, "res_typ") == 260.0
    assert measure.kit_sheet(header, None, "rhigh") == 1700.0
    assert measure.kit_sheet(header, "res_typ", "rhigh") == 1360.0
    with pytest.raises(ModelError):
        measure.kit_sheet(header, "res_bcs")
    with pytest.raises(ModelError):
        measure.kit_sheet(header, None, "rsil")


def test_sheet_sigma(tmp_path):
    _, res = fake_kit(tmp_path)
    res.write_text(res.read_text() + ".LIB res_bcs\n.param rsh_rhigh = 1020\n.param rsh_rppd  = 234.0\n.ENDL res_bcs\n")
    header = f".lib {res} res_wcs\n"
    assert measure.sheet_sigma_pct(header, "rppd") == pytest.approx(100 * 52 / (6 * 260))
    assert measure.sheet_sigma_pct(header, "rhigh") == pytest.approx(100 * 680 / (6 * 1360))
    res.write_text(res.read_text().replace("rsh_rhigh = 1020", "rsh_rhigh = 1800"))
    with pytest.raises(ModelError):
        measure.sheet_sigma_pct(header, "rhigh")


CORE = """.subckt core vss ng ngf mt ncas rgate out1 out2 out3 out4 repl
X0 src1 ngf vss vss sg13_lv_nmos w=6u l=6u
X1 vss ngf src1 vss sg13_lv_nmos w=6u l=6u
X2 out1 ncas src1 vss sg13_lv_nmos w=7.5u l=0.5u
X3 m ng vss vss sg13_lv_nmos w=6u l=6u
X4 mt ncas m vss sg13_lv_nmos w=7.5u l=0.5u
X5 src2 ngf vss vss sg13_lv_nmos w=6u l=6u
.ends
"""


def test_core_roles_either_way_round():
    roles = measure.core_roles(CORE)
    assert roles == {"x0": "output_main", "x1": "output_main", "x2": "output_cascode", "x3": "master_main",
                     "x4": "master_cascode", "x5": "core_other"}


def test_noise_blocks():
    text = "\n".join([
        "frequency = 1.0e+05",
        "onoise_n.xdut.xcore.x0.nsg13_lv_nmos = 3.0e-12",
        "onoise_n.xdut.xcore.x0.nsg13_lv_nmos_flicker = 2.0e-12",
        "onoise_n.xdut.xcore.x3.nsg13_lv_nmos = 4.0e-12",
        "onoise_n.xdut.xref.xrset.nr1 = 2.0e-12",
        "onoise_n.xdut.xref.xrset.nr1_body thermal noise = 1.9e-12",
        "onoise_n.xdut.xref.xmirror.xpassa.nsg13_lv_pmos = 1.0e-12",
        "onoise_n.xdut.xref.xmirror.xrpassa.nr1 = 1.0e-12",
        "onoise_rl1 = 1.0e-13",
        "onoise_spectrum = 5.76e-12",
    ])
    blocks, total = measure.noise_blocks(text, measure.core_roles(CORE))
    assert blocks["output_main"] == pytest.approx(3.0)
    assert blocks["master_main"] == pytest.approx(4.0)
    assert blocks["set_resistor"] == pytest.approx(2.0)
    assert blocks["pass"] == pytest.approx(math.sqrt(2))
    assert blocks["bench"] == pytest.approx(0.1)
    assert total == pytest.approx(5.76)
    with pytest.raises(ModelError):
        measure.noise_blocks("onoise_n.xdut.xcore.x0.nsg13_lv_nmos = 3.0e-12\n", {})
    with pytest.raises(ModelError):
        measure.noise_blocks("onoise_spectrum = 1e-12\nonoise_n.xdut.xdac.x1.n = abc\n", {})


PMIRROR = """.subckt pmirror vdd pg pcas x itop idac pota pcb
xpassa pa pg pass_a vdd sg13_lv_pmos w=12u l=1.5u ng=1
xpassb pa pg pass_b vdd sg13_lv_pmos w=12u l=1.5u ng=1
xpassc pa pg pass_c vdd sg13_lv_pmos w=12u l=1.5u ng=1
xpassca x pcas pa vdd sg13_lv_pmos w=16u l=0.5u ng=1
xdaca da pg dac_a vdd sg13_lv_pmos w=12u l=1.5u ng=1
xrdaca vdd dac_a vdd rppd w=0.5u l=32u
.ends
.subckt dac7 vdd vss idac dout
xnda idac idac vss vss sg13_lv_nmos w=5u l=16u ng=1
xnma dg idac vss vss sg13_lv_nmos w=5u l=16u ng=1
xlegn dcas idac vss vss sg13_lv_nmos w=5u l=16u ng=1
xrefua ref_mid dg vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xrefub ref_mid dg vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xu0a mid0 dg vdd vdd sg13_lv_pmos w=1u l=4u ng=1
.ends
"""


def test_design_constants():
    constants = measure.design_constants(PMIRROR)
    assert constants["dac_copy"] == pytest.approx(1 / 3)
    # three passes, two reference units, one copy into a turnaround of gain two
    assert constants["lsb_divider"] == pytest.approx(3 * 2 / (1 * 2))
    with pytest.raises(ModelError):
        measure.design_constants(PMIRROR.replace("xdaca da", "xdaca db"))
    with pytest.raises(ModelError):
        measure.design_constants(PMIRROR.replace("xnda idac idac", "xnda idac idac_off"))


def test_design_constants_match_the_cells():
    root = Path(__file__).resolve().parents[1]
    cells = "\n".join((root / "cells" / name).read_text() for name in ("pmirror.spice", "dac7.spice"))
    constants = measure.design_constants(cells)
    assert constants["dac_copy"] == pytest.approx(2 / 13)
    assert constants["lsb_divider"] == pytest.approx(182)


REFLOOP = """.subckt refloop vdd vss en vref pgota pg pcas ncas itop idac pgood_a
xota vdd vss x vref pgota nb ota
xrset x mid vss rppd w=2u l={54u*rspread}
xrseth mid vss vss rhigh w=3u l={0.9u*rspread*rhspread}
.ends refloop
"""


def test_set_resistor_segments():
    segments = measure.set_resistor(REFLOOP)
    assert [segment["kind"] for segment in segments] == ["rppd", "rhigh"]
    assert segments[0]["nodes"] == ["x", "mid", "vss"]
    assert segments[1]["params"] == "w=3u l={0.9u*rspread*rhspread}"
    with pytest.raises(ModelError):
        measure.set_resistor(REFLOOP.replace("xrset x mid", "xrset y mid"))
    with pytest.raises(ModelError):
        measure.set_resistor(REFLOOP.replace("rhigh w=3u", "rsil w=3u"))
    with pytest.raises(ModelError):
        measure.set_resistor(REFLOOP.replace("xrset", "xres"))


def test_set_resistor_matches_refloop():
    root = Path(__file__).resolve().parents[1]
    segments = measure.set_resistor((root / "cells/refloop.spice").read_text())
    assert all("rspread" in segment["params"] for segment in segments)


def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes())


def test_read_raw(tmp_path):
    path = tmp_path / "sweep.raw"
    names = ["v(v-sweep)", "v(ng)", "vitop#branch", "v(n.xcore.xm1.nsg13_lv_nmos#gp)", "v(xref.x)"]
    write_raw(path, names, [[0.0, 0.45, 1e-5, 0.1, 0.6], [0.125, 0.46, 2e-5, 0.2, 0.601]])
    read, values = measure.read_raw(path)
    assert read == names
    assert values[1].tolist() == [0.125, 0.46, 2e-5, 0.2, 0.601]
    assert measure.raw_nodes(read, values[1]) == {"ng": 0.46, "xref.x": 0.601}


def test_read_raw_garbled_fails(tmp_path):
    path = tmp_path / "sweep.raw"
    write_raw(path, ["v(v-sweep)", "v(ng)"], [[0.0, 0.45], [1.0, 0.46]], points=3)
    with pytest.raises(ModelError, match="bytes"):
        measure.read_raw(path)
    path.write_text("Title: test\nNo. Variables: 2\nValues:\n 0 0.0\n")
    with pytest.raises(ModelError, match="binary"):
        measure.read_raw(path)
    with pytest.raises(ModelError):
        measure.read_raw(tmp_path / "missing.raw")
