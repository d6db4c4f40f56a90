import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import bench
from startcal import ModelError

CORNER = SimpleNamespace(vdd=1.2, vref=0.6, rext=6000.0, rspread=1.0, temp=27.0, fclk=1e6)
CONSTANTS = {"dac_copy": 2 / 13, "lsb_divider": 182.0}


def tables(fold_ratio=1.01, half=0.003, output_ratio=0.999):
    codes = np.arange(128)
    i_r = 0.6 / 7670
    dac = 2 / 13 * i_r * codes / 28
    master = i_r + dac
    search = {f"v(b{bit})": 1.2 * ((codes >> bit) & 1) for bit in range(7)}
    search.update({
        "i(vitop)": np.full(128, i_r),
        "i(vidac)": np.full(128, 2 / 13 * i_r),
        "i(vdout)": dac,
        "i(vrepl)": master,
        "i(vset_sense)": np.full(128, i_r),
        "v(xref.x)": np.full(128, 0.6),
        "i(vpad)": fold_ratio * (master - half * i_r),
        "v(vdd)": np.full(128, 1.2),
    })
    hold = {"i(vdout)": dac, "v(vdd)": np.full(128, 1.2)}
    hold.update({f"i(vout{out})": -output_ratio * master for out in range(1, 5)})
    return search, hold


def test_sweep_figures_known_answer():
    search, hold = tables()
    figures = bench.sweep_figures(CORNER, CONSTANTS, search, hold)["figures"]
    assert figures["fold_ratio"] == pytest.approx(1.01)
    assert figures["half_fraction"] == pytest.approx(0.003)
    assert figures["output_ratio"] == pytest.approx([0.999] * 128)
    assert figures["replica_ratio"] == pytest.approx([1.0] * 128)
    assert figures["master_copy_ratio"] == pytest.approx(1.0)
    assert figures["dac_gain"][64] == pytest.approx(64 / 28)
    assert figures["ota_offset_mv"] == pytest.approx(0.0, abs=1e-9)
    # a fold that passes half the current, and a half-lsb source of the other sign
    figures = bench.sweep_figures(CORNER, CONSTANTS, *tables(0.5, -0.002))["figures"]
    assert figures["fold_ratio"] == pytest.approx(0.5)
    assert figures["half_fraction"] == pytest.approx(-0.002)


def test_sweep_in_gray_order():
    search, hold = tables()
    gray = np.arange(128) ^ (np.arange(128) >> 1)
    swept = bench.sweep_figures(CORNER, CONSTANTS, {name: values[gray] for name, values in search.items()},
                                {name: values[gray] for name, values in hold.items()})
    assert swept["figures"]["dac_gain"][37] == pytest.approx(37 / 28)
    assert swept["outputs"][2, 100] == pytest.approx(0.999 * swept["master"][100])
    assert [bench.gray_index(code) for code in (0, 1, 2, 3, 64, 127)] == [0, 1, 3, 2, 127, 85]
    assert all(bench.gray_index(code) ^ (bench.gray_index(code) >> 1) == code for code in range(128))


def test_sweep_figures_reject_a_garbled_sweep():
    search, hold = tables()
    search["v(b3)"] = np.zeros(128)
    with pytest.raises(ModelError):
        bench.sweep_figures(CORNER, CONSTANTS, search, hold)
    search, hold = tables()
    hold = {name: values[:100] for name, values in hold.items()}
    with pytest.raises(ModelError):
        bench.sweep_figures(CORNER, CONSTANTS, search, hold)
    search, hold = tables()
    search["v(vdd)"] = np.linspace(0, 1.2, 128)
    with pytest.raises(ModelError):
        bench.sweep_figures(CORNER, CONSTANTS, search, hold)
    # no code brings the replica near the target
    search, hold = tables()
    search["i(vrepl)"] = search["i(vrepl)"] * 3
    with pytest.raises(ModelError):
        bench.sweep_figures(CORNER, CONSTANTS, search, hold)


def test_sweep_figures_reject_a_reference_gone_astray():
    search, hold = tables()
    search["v(xref.x)"] = search["v(xref.x)"].copy()
    search["v(xref.x)"][90] = 0.6 * 1.002
    with pytest.raises(ModelError):
        bench.sweep_figures(CORNER, CONSTANTS, search, hold)


def test_spread_checked():
    assert bench.spread_checked("unit", [99.0, 101.0, 100.0], 7.0) == pytest.approx(1.0)
    with pytest.raises(ModelError):
        bench.spread_checked("unit", [99.0, 101.0, 100.0, 80.0], 7.0)
    with pytest.raises(ModelError):
        bench.spread_checked("unit", [120.0, 101.0, 100.0, 99.0], 7.0)


def test_whole_codes():
    table = {"v-sweep": np.arange(-0.5, 127.5, 0.5), "i(vdout)": np.arange(256.0)}
    kept = bench.whole_codes(table)
    assert kept["v-sweep"].tolist() == list(range(128))
    assert kept["i(vdout)"][:3].tolist() == [1.0, 3.0, 5.0]
    with pytest.raises(ModelError):
        bench.whole_codes({"i(vdout)": np.arange(4.0)})


def test_decision_noise():
    assert bench.decision_noise_mv(CORNER, 1e-4, 1e6) == pytest.approx(0.1, rel=1e-3)
    pair = math.sqrt(8 * 1.380649e-23 * 300.15 / 1e-3 * 1e6)
    assert bench.decision_noise_mv(CORNER, 0.0, 1e-3) == pytest.approx(1e3 * pair)
    assert bench.decision_noise_mv(CORNER, 1e-4, 1e-3) == pytest.approx(1e3 * math.hypot(1e-4, pair))


SEGMENTS = [
    {"name": "xrset", "nodes": ["x", "mid", "vss"], "kind": "rppd", "params": "w=2u l={54u*rspread}"},
    {"name": "xrseth", "nodes": ["mid", "vss", "vss"], "kind": "rhigh", "params": "w=3u l={1u*rspread}"},
]


def test_set_resistor_copies():
    lines = bench.set_resistor_copies(SEGMENTS)
    whole = lines[lines.index(".subckt set_copy top bottom") + 1:lines.index(".ends set_copy")]
    alone = lines[lines.index(".subckt set_ppd top bottom") + 1:lines.index(".ends set_ppd")]
    assert whole == ["xrset top mid bottom rppd w=2u l={54u*rspread}", "xrseth mid bottom bottom rhigh w=3u l={1u*rspread}"]
    assert alone == ["xrset top mid bottom rppd w=2u l={54u*rspread}", "vrseth mid bottom 0"]


def test_resistor_figures(tmp_path):
    kit = tmp_path / "cornerRES.lib"
    kit.write_text("".join(f".LIB {section}\n.param rsh_rhigh = {high}\n.param rsh_rppd  = {ppd}\n.ENDL {section}\n"
                           for section, high, ppd in (("res_typ", 1360, 260.0), ("res_bcs", 1020, 234.0),
                                                      ("res_wcs", 1700, 286.0))))
    corner = SimpleNamespace(header_text=f".lib {kit} res_wcs\n", rspread=1.25, temp=-40.0)
    values = {"full_cal": 8000.0, "ppd_cal": 7500.0, "full_cold": 8000.0, "ppd_cold": 7450.0,
              "full_hot": 8010.0, "ppd_hot": 7600.0, "full_room": 8020.0, "ppd_room": 7530.0}
    figures = bench.resistor_figures(corner, values)
    assert figures["r_high_cal_ohm"] == pytest.approx(500.0)
    assert figures["r_high_cold_ohm"] == pytest.approx(550.0)
    assert figures["r_high_hot_ohm"] == pytest.approx(410.0)
    assert figures["r_high_room_ohm"] == pytest.approx(490.0)
    assert figures["r_set_ohm"] == pytest.approx(8000.0)
    assert figures["r_set_typical_ohm"] == pytest.approx((7500 * 260 / 286 + 500 * 1360 / 1700) / 1.25)
    assert figures["temp_cal"] == -40.0
    with pytest.raises(ModelError):
        bench.resistor_figures(corner, dict(values, ppd_hot=8100.0))
    with pytest.raises(ModelError):
        bench.resistor_figures(corner, {name: value for name, value in values.items() if name != "full_cold"})


def test_sweep_figures_keep_the_ratios_by_code():
    search, hold = tables()
    ramp = 1 + 0.004 * (np.arange(128) / 127 - 0.5)
    hold.update({f"i(vout{out})": hold[f"i(vout{out})"] * ramp for out in range(1, 5)})
    figures = bench.sweep_figures(CORNER, CONSTANTS, search, hold)["figures"]
    assert figures["output_ratio"][0] == pytest.approx(0.999 * 0.998)
    assert figures["output_ratio"][127] == pytest.approx(0.999 * 1.002)
    # a ratio far from one is a point gone astray
    hold["i(vout2)"] = hold["i(vout2)"].copy()
    hold["i(vout2)"][70] *= 1.5
    with pytest.raises(ModelError, match="output ratio"):
        bench.sweep_figures(CORNER, CONSTANTS, search, hold)


def hold_table(scale=1.0, vdd=1.2):
    temps = np.arange(85.0, -41.0, -1.0)
    current = -scale * 100e-6 * (1 + 1e-5 * (temps - 27))
    table = {"temp-sweep": temps, "v(vdd)": np.full(temps.size, vdd)}
    table.update({f"i(vout{out})": current for out in range(1, 5)})
    return table


def test_hold_figures():
    figures = bench.hold_figures(CORNER, {0: hold_table(0.78), 127: hold_table(1.33)})
    assert figures["hold_code0_cal_a"] == pytest.approx(78e-6)
    assert figures["hold_code0_room_a"] == pytest.approx(78e-6)
    assert figures["hold_code127_cold_a"] == pytest.approx(133e-6 * (1 - 67e-5))
    assert figures["hold_code127_hot_a"] == pytest.approx(133e-6 * (1 + 58e-5))
    cold = SimpleNamespace(**dict(vars(CORNER), temp=-40.0))
    assert bench.hold_figures(cold, {0: hold_table()})["hold_code0_cal_a"] == pytest.approx(100e-6 * (1 - 67e-5))


def test_hold_figures_reject_a_garbled_sweep():
    short = {name: values[:60] for name, values in hold_table().items()}
    reversed_sweep = {name: values[::-1] for name, values in hold_table().items()}
    dead = hold_table()
    dead["i(vout3)"] = np.zeros(126)
    for table in (short, reversed_sweep, dead, hold_table(vdd=0.9)):
        with pytest.raises(ModelError):
            bench.hold_figures(CORNER, {0: table})
    with pytest.raises(ModelError):
        bench.hold_figures(CORNER, {0: {"v(vdd)": np.full(126, 1.2)}})


def whole_values(code=50, offset_mv=0.0, margins=None):
    values = {"code": float(code)}
    for bit in range(7):
        values[f"margin_{bit}"] = (margins or {}).get(bit, 1e-3 * offset_mv + (-2e-3 if code >> bit & 1 else 2e-3))
    for fixed in (code, 0, 64, 127):
        values[f"frozen_{fixed}_vdd"] = 1.2
        values.update({f"frozen_{fixed}_i{out}": 78e-6 * (1 + fixed / 182) for out in range(1, 5)})
    return values


def test_whole_figures():
    code, frozen = bench.whole_figures(CORNER, whole_values(50), 0.0)
    assert code == 50
    assert frozen[127] == pytest.approx([78e-6 * (1 + 127 / 182)] * 4)
    assert set(frozen) == {50, 0, 64, 127}
    # a bit decided against the offset, not against zero
    values = whole_values(51, 1.0, {0: 0.5e-3})
    assert bench.whole_figures(CORNER, values, 1.0)[0] == 51
    with pytest.raises(ModelError, match="does not follow"):
        bench.whole_figures(CORNER, values, 0.0)


def test_whole_figures_reject_garbled_values():
    values = whole_values(50)
    del values["frozen_64_i2"]
    with pytest.raises(ModelError, match="frozen_64_i2"):
        bench.whole_figures(CORNER, values, 0.0)
    with pytest.raises(ModelError, match="supply"):
        bench.whole_figures(CORNER, dict(whole_values(50), frozen_0_vdd=1.0), 0.0)
    with pytest.raises(ModelError, match="no current"):
        bench.whole_figures(CORNER, dict(whole_values(50), frozen_127_i4=0.0), 0.0)


def test_sweep_nodesets(tmp_path):
    names = ["v(v-sweep)", "v(ng)", "v(mt)", "v(repl)", "v(xref.x)", "vitop#branch"]
    rows = [[bench.gray_index(code) + shift, 0.4 + code * 1e-3, 0.6, 0.62, 0.6, 1e-5]
            for code in range(128) for shift in (-0.5, 0.0)]
    rows.sort()
    header = ["Title: sweep", "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path = tmp_path / "search_sweep.raw"
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes())
    corner = SimpleNamespace(folder=tmp_path)
    lines = bench.sweep_nodesets(corner, 77)
    assert ".nodeset v(ng)=4.7700000000e-01" in lines
    assert len(lines) == 4 and not any("#" in line for line in lines)
    assert not path.exists()
    with pytest.raises(ModelError):
        bench.sweep_nodesets(corner, 77)
