import math
import tempfile
from pathlib import Path

import pytest

import devtables

CASES = Path(__file__).parent / "cases"


def square_law_rows(sign=1.0, threshold=0.35, gain=2e-4, lam=0.5):
    rows = []
    for k in range(8):
        vgs = 0.45 + 0.025 * k
        current = gain * (vgs - threshold) ** 2
        rows.append(
            {
                "vgs": sign * vgs,
                "id": -sign * current,
                "id2": -sign * current * (1 + lam * devtables.VDS_STEP),
                "ig": sign * 1e-12,
                "igac": -2 * math.pi * devtables.AC_FREQUENCY * 10e-15,
                "sid": 1e-23,
            }
        )
    return rows


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_square_law_known_answer(sign):
    table = devtables.device_table(square_law_rows(sign), 10.0, 1.0, 27.0)
    for row in table[1:-1]:
        overdrive = row["vgs_v"] - 0.35
        assert row["gm_id"] == pytest.approx(2 / overdrive, rel=1e-6)
        assert row["vstar_v"] == pytest.approx(overdrive, rel=1e-6)
        assert row["gm_ro"] == pytest.approx(2 / overdrive / 0.5, rel=1e-3)
        gm = row["gm_id"] * row["id_a"]
        assert row["ft_hz"] == pytest.approx(gm / (2 * math.pi * 10e-15), rel=1e-6)
    assert table[2]["id_w_ua_um"] == pytest.approx(2e-4 * 0.15**2 / 10 * 1e6, rel=1e-9)
    assert table[0]["jg_a_um2"] == pytest.approx(1e-13)


def test_falling_gate_voltage_fails():
    rows = list(reversed(square_law_rows()))
    with pytest.raises(devtables.SweepError):
        devtables.device_table(rows, 10.0, 1.0, 27.0)


def test_garbled_sweep_fails():
    with pytest.raises(devtables.SweepError, match="unparsed|non-numeric"):
        devtables.parse_points((CASES / "garbled_sweep.log").read_text(), devtables.DEVICE_KEYS, 3)


def test_short_sweep_fails():
    with pytest.raises(devtables.SweepError):
        devtables.parse_points((CASES / "short_sweep.log").read_text(), devtables.DEVICE_KEYS, 2)


def test_empty_sweep_fails():
    with pytest.raises(devtables.SweepError, match="0 points"):
        devtables.parse_points("", devtables.DEVICE_KEYS, 3)


def test_cell_units_and_sign():
    rows = [{"load": 5.0, "edge": 0.1, "tphl": 1e-10, "tplh": 2e-10, "tfall": 3e-11, "trise": 4e-11}]
    table = devtables.cell_table(rows)
    assert table[0]["tphl_ps"] == pytest.approx(100.0)
    assert table[0]["tplh_ps"] == pytest.approx(200.0)
    rows[0]["tplh"] = -2e-10
    with pytest.raises(devtables.SweepError):
        devtables.cell_table(rows)


def test_cell_grid_must_match():
    rows = [{"load": load, "edge": edge} for load in devtables.LOADS_FF for edge in devtables.INPUT_EDGES_NS]
    devtables.check_grid(list(reversed(rows)))
    rows[1]["edge"] = 2.0
    with pytest.raises(devtables.SweepError, match="covers"):
        devtables.check_grid(rows)
    with pytest.raises(devtables.SweepError):
        devtables.check_grid(rows[:-1])


def test_decks_take_the_device_and_corner():
    deck = devtables.device_deck("pmos", "ss", -40.0, 2.0, vgs_points=(0.3, 0.1, 4))
    assert "xm d g 0 0 sg13_lv_pmos w=10.0u l=2.0u ng=1" in deck.splitlines()
    assert "mos_ss" in deck and ".temp -40.0" in deck
    assert ".param sign=-1" in deck and "vgs_count=4" in deck
    deck = devtables.cell_deck("sg13g2_buf_2", "ff", 85.0, 1.32)
    assert "xdut yb a vdd 0 sg13g2_buf_2" in deck and ".param vdd=1.32" in deck


def test_live_nmos_sweep():
    points = (0.35, 0.05, 5)
    deck = devtables.device_deck("nmos", "tt", 27.0, 1.0, vgs_points=points)
    with tempfile.TemporaryDirectory() as folder:
        log = devtables.run_ngspice(deck, folder)
    rows = devtables.parse_points(log, devtables.DEVICE_KEYS, points[2])
    assert [row["vgs"] for row in rows] == pytest.approx([0.35, 0.40, 0.45, 0.50, 0.55])
    table = devtables.device_table(rows, devtables.WIDTH_UM, 1.0, 27.0)
    gm_id = [row["gm_id"] for row in table]
    assert all(b < a for a, b in zip(gm_id, gm_id[1:]))
    assert 6.5 < table[2]["gm_id"] < 9.5
    assert all(row["sid_a2_hz"] > 0 for row in table)
