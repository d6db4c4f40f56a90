import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import measure
import spice
from startcal import ModelError

ROOT = spice.ROOT
BODY = ROOT / "benches/drift_search.sp"

TEMPERATURES = {"cold": -40.0, "room": 27.0, "hot": 85.0}
BITS = 7
OUTPUTS = (1, 2, 3, 4)
SWEEP_POINTS = 126
SUPPLY_TOLERANCE = 0.02
TEMPERATURE_TOLERANCE = 0.01

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_REXT")


class DriftError(Exception):
    pass


def deck(header, netlist, rhspread=None):
    lines = []
    if rhspread is not None:
        # after the level file, whose own default would otherwise stand
        lines.append(f".param rhspread={rhspread}")
    return spice.deck("drift: trim search at -40, 27 and 85 C, outputs read at all three",
                      [header, netlist, ROOT / "cells/startcal_analog.spice", ROOT / "cells/refloop.spice"],
                      lines, BODY)


def require(values, name):
    if name not in values:
        raise DriftError(f"simulation printed no {name}")
    return values[name]


def check_temperature(values, name, wanted):
    sensed = require(values, name)
    if abs(sensed - wanted) > TEMPERATURE_TOLERANCE:
        raise DriftError(f"{name} is {sensed} C, not {wanted} C")


def parse(log, vdd):
    """codes found at each temperature, and the four outputs of each code at every temperature"""
    found = measure.failures(log)
    if found:
        raise DriftError(f"simulation failed: {found[0]}")
    try:
        values = measure.parse_values(log)
    except ModelError as error:
        raise DriftError(str(error)) from None

    results = {}
    for name, temperature in TEMPERATURES.items():
        code = require(values, f"code_{name}")
        # the code again from the trials' own margins, a bit kept where the pad was below the reference
        decided = 0
        for bit in range(BITS):
            check_temperature(values, f"temp_{name}_{bit}", temperature)
            if require(values, f"margin_{name}_{bit}") < 0:
                decided |= 1 << bit
        if code != decided:
            raise DriftError(f"code {code} at {name} does not follow from its trials ({decided})")
        code = int(code)

        if require(values, f"read_{code}_points") != SWEEP_POINTS:
            raise DriftError(f"the readings of code {code} stopped short")
        reads = {}
        for end, wanted in TEMPERATURES.items():
            check_temperature(values, f"read_{code}_{end}_temp", wanted)
            supply = require(values, f"read_{code}_{end}_vdd")
            if abs(supply - vdd) > SUPPLY_TOLERANCE * vdd:
                raise DriftError(f"supply at {supply} V in the reading of code {code} at {end}, not {vdd} V")
            currents = [require(values, f"read_{code}_{end}_i{out}") for out in OUTPUTS]
            if not all(current > 0 for current in currents):
                raise DriftError(f"code {code} at {end}: an output carries no current")
            reads[end] = currents
        results[name] = {"code": code, "reads": reads}
    return results


def change(calibrated, read, target):
    """signed change of the output that moves most, in % of the target"""
    if len(calibrated) != len(OUTPUTS) or len(read) != len(OUTPUTS):
        raise DriftError(f"{len(read)} outputs read, not {len(OUTPUTS)}")
    shifts = [100 * (after - before) / target for before, after in zip(calibrated, read)]
    return max(shifts, key=abs)


def summarise(results, target):
    """every change from a calibration temperature to each other one, and the worst of them"""
    figures = {}
    changes = []
    for name in TEMPERATURES:
        reads = results[name]["reads"]
        for end in TEMPERATURES:
            if end != name:
                shift = change(reads[name], reads[end], target)
                figures[f"{name}_to_{end}_pct"] = shift
                changes.append(shift)
    worst = max(changes, key=abs)
    figures["change_pct"] = abs(worst)
    figures["change_signed_pct"] = worst
    for name in TEMPERATURES:
        figures[f"code_{name}"] = results[name]["code"]
    return figures


def main(environ):
    missing = [name for name in ENVIRONMENT if not environ.get(name)]
    if missing:
        raise DriftError("environment lacks " + ", ".join(missing))
    folder = Path(environ["SIGNOFF_DIR"]).resolve()
    header = Path(environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise DriftError(f"missing {path}")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
        target = float(environ["SIGNOFF_VREF"]) / float(environ["SIGNOFF_REXT"])
        rhspread = float(environ["SIGNOFF_RHSPREAD"]) if environ.get("SIGNOFF_RHSPREAD") else None
    except ValueError as error:
        raise DriftError(f"corner parameter garbled: {error}") from None

    try:
        log = spice.run(folder, "drift", deck(header, netlist, rhspread))
    except spice.SpiceError as error:
        raise DriftError(str(error)) from None
    return summarise(parse(log, vdd), target)


if __name__ == "__main__":
    try:
        figures = main(os.environ)
    except DriftError as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
