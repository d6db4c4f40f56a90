#!/usr/bin/env python3
"""Device and cell tables of the sg13_lv devices, built from ngspice sweeps.

Usage: devtables.py OUTDIR [--corner NAME ...]
"""

import argparse
import csv
import math
import os
import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import spice  # noqa: E402

BOLTZMANN = 1.380649e-23

CORNERS = {
    "tt": ("tt", 27.0),
    "slow_cold": ("ss", -40.0),
    "fast_hot": ("ff", 85.0),
}

LENGTHS_UM = (0.5, 1.0, 2.0, 4.0, 6.0)
WIDTH_UM = 10.0
VDS = 0.6
VDS_STEP = 0.01
# first gate voltage, step and count
VGS_POINTS = (0.15, 0.025, 33)
NOISE_FREQUENCY = 1e5
AC_FREQUENCY = 1e6

CELLS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4")
LOADS_FF = (5.0, 20.0, 50.0)
INPUT_EDGES_NS = (0.1, 1.0)

DEVICE_KEYS = ("vgs", "id", "id2", "ig", "igac", "sid")
CELL_KEYS = ("load", "edge", "tphl", "tplh", "tfall", "trise")

DEVICE_DECK = Path(__file__).with_name("device_sweep.sp")
CELL_DECK = Path(__file__).with_name("cell_delay.sp")

POINT_LINE = re.compile(r"^point(\s+\S+=\S+)+\s*$")


class SweepError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SweepError(f"no ihp-sg13g2 kit under {root}")
    return kit


def model_line(process):
    return f".lib {kit_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'} mos_{process}"


def device_deck(kind, process, temp, length_um, width_um=WIDTH_UM, vgs_points=VGS_POINTS):
    start, step, count = vgs_points
    sign = 1 if kind == "nmos" else -1
    lines = [
        model_line(process),
        f".temp {temp}",
        f".param sign={sign} vds={VDS} vds_step={VDS_STEP} vgs_start={start} vgs_step={step} vgs_count={count}",
        f".param ac_frequency={AC_FREQUENCY} noise_frequency={NOISE_FREQUENCY}",
        f"xm d g 0 0 sg13_lv_{kind} w={width_um}u l={length_um}u ng=1",
    ]
    return spice.deck(f"device sweep {kind} {process} {temp} C L={length_um}u", lines=lines, body=DEVICE_DECK)


def cell_deck(cell, process, temp, vdd):
    cells = kit_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    # buffers are measured through an inverter so that y falls on a rising input either way
    if cell.startswith("sg13g2_inv"):
        stage = [f"xdut y a vdd 0 {cell}"]
    else:
        stage = [f"xdut yb a vdd 0 {cell}", "xinv y yb vdd 0 sg13g2_inv_1"]
    lines = [model_line(process), f".temp {temp}", f".param vdd={vdd}"] + stage
    return spice.deck(f"cell delay {cell} {process} {temp} C", includes=[cells], lines=lines, body=CELL_DECK)


def run_ngspice(deck, folder):
    try:
        return spice.run(folder, "sweep", deck)
    except spice.SpiceError as error:
        raise SweepError(str(error)) from None


def parse_points(log, keys, expected):
    rows = []
    for line in log.splitlines():
        if not line.startswith("point"):
            continue
        if not POINT_LINE.match(line):
            raise SweepError(f"unparsed sweep line: {line!r}")
        fields = dict(item.split("=", 1) for item in line.split()[1:])
        if set(fields) != set(keys):
            raise SweepError(f"sweep line has keys {sorted(fields)}, expected {sorted(keys)}")
        row = {}
        for key in keys:
            try:
                value = float(fields[key])
            except ValueError:
                raise SweepError(f"non-numeric {key} in {line!r}") from None
            if not math.isfinite(value):
                raise SweepError(f"non-finite {key} in {line!r}")
            row[key] = value
        rows.append(row)
    if len(rows) != expected:
        raise SweepError(f"sweep gave {len(rows)} points, expected {expected}")
    return rows


def device_table(rows, width_um, length_um, temp):
    """Derived small-signal figures, all as magnitudes so that NMOS and PMOS read alike."""
    if len(rows) < 3:
        raise SweepError("a table needs at least three bias points")
    vgs = [abs(r["vgs"]) for r in rows]
    current = [abs(r["id"]) for r in rows]
    if any(b <= a for a, b in zip(vgs, vgs[1:])):
        raise SweepError("gate voltages are not rising")
    if any(i <= 0 for i in current):
        raise SweepError("a drain current is zero")
    table = []
    kt4 = 4 * BOLTZMANN * (temp + 273.15)
    for k, row in enumerate(rows):
        low, high = max(k - 1, 0), min(k + 1, len(rows) - 1)
        gm = (current[high] - current[low]) / (vgs[high] - vgs[low])
        gds = (abs(row["id2"]) - current[k]) / VDS_STEP
        cgg = abs(row["igac"]) / (2 * math.pi * AC_FREQUENCY)
        gm_id = gm / current[k]
        table.append(
            {
                "vgs_v": vgs[k],
                "id_a": current[k],
                "id_w_ua_um": current[k] / width_um * 1e6,
                "gm_id": gm_id,
                "vstar_v": 2 / gm_id if gm_id > 0 else float("inf"),
                "gm_ro": gm / gds if gds > 0 else float("inf"),
                "ft_hz": gm / (2 * math.pi * cgg) if cgg > 0 else float("inf"),
                "sid_a2_hz": row["sid"],
                "excess_noise": row["sid"] / (kt4 * gm) if gm > 0 else float("inf"),
                "jg_a_um2": abs(row["ig"]) / (width_um * length_um),
            }
        )
    return table


def write_csv(path, table, extra):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fields = list(extra) + list(table[0])
    with path.open("w", newline="") as handle:
        handle.write("# generated by tools/devtables.py from ngspice sweeps; do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in table:
            writer.writerow({**extra, **{k: f"{v:.6g}" if isinstance(v, float) else v for k, v in row.items()}})


def device_tables(outdir, corner):
    process, temp = CORNERS[corner]
    for kind in ("nmos", "pmos"):
        table = []
        for length in LENGTHS_UM:
            with tempfile.TemporaryDirectory() as folder:
                log = run_ngspice(device_deck(kind, process, temp, length), folder)
            rows = parse_points(log, DEVICE_KEYS, VGS_POINTS[2])
            for row in device_table(rows, WIDTH_UM, length, temp):
                table.append({"l_um": length, **row})
        path = Path(outdir) / f"{kind}_{corner}.csv"
        write_csv(path, table, {"corner": corner})


def check_grid(rows):
    """the deck's loads and edges against the grid that the tables are written for"""
    found = sorted((row["load"], row["edge"]) for row in rows)
    wanted = sorted((load, edge) for load in LOADS_FF for edge in INPUT_EDGES_NS)
    if found != wanted:
        raise SweepError(f"cell sweep covers {found}, not {wanted}")


def cell_table(rows):
    table = []
    for row in rows:
        table.append(
            {
                "load_ff": row["load"],
                "edge_ns": row["edge"],
                "tphl_ps": row["tphl"] * 1e12,
                "tplh_ps": row["tplh"] * 1e12,
                "tfall_ps": row["tfall"] * 1e12,
                "trise_ps": row["trise"] * 1e12,
            }
        )
    for row in table:
        if min(row["tphl_ps"], row["tplh_ps"], row["tfall_ps"], row["trise_ps"]) <= 0:
            raise SweepError(f"a non-positive delay or edge in {row}")
    return table


def cell_tables(outdir, corner, vdd):
    process, temp = CORNERS[corner]
    table = []
    for cell in CELLS:
        with tempfile.TemporaryDirectory() as folder:
            log = run_ngspice(cell_deck(cell, process, temp, vdd), folder)
        rows = parse_points(log, CELL_KEYS, len(LOADS_FF) * len(INPUT_EDGES_NS))
        check_grid(rows)
        for row in cell_table(rows):
            table.append({"cell": cell, **row})
    write_csv(Path(outdir) / f"cells_{corner}.csv", table, {"corner": corner})


CORNER_VDD = {"tt": 1.2, "slow_cold": 1.08, "fast_hot": 1.32}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("outdir")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    args = parser.parse_args(argv)
    for corner in args.corner or list(CORNERS):
        device_tables(args.outdir, corner)
        cell_tables(args.outdir, corner, CORNER_VDD[corner])
        print(f"tables for {corner} written to {args.outdir}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        print(f"devtables: {error}", file=sys.stderr)
        sys.exit(1)
