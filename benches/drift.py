import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import measure
import spice

ROOT = spice.ROOT

COLD = -40
HOT = 85
OUTPUTS = (1, 2, 3, 4)
SUPPLY_TOLERANCE = 0.02

VALUE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
TEMPERATURE_LINE = re.compile(r"^Doing analysis at TEMP = (\S+)")
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_REXT")


class DriftError(Exception):
    pass


def readings(prefix):
    lines = [
        "let supply_top = @vsupply[dc]",
        "dc vsupply 0 $&supply_top 0.02",
        "let last = length(v(vdd)) - 1",
        f"let {prefix}_vdd = v(vdd)[last]",
        f'echo "{prefix}_vdd = $&{prefix}_vdd"',
    ]
    for out in OUTPUTS:
        lines += [
            f"let {prefix}_i{out} = abs(i(vout{out})[last])",
            f'echo "{prefix}_i{out} = $&{prefix}_i{out}"',
        ]
    return lines


def deck(header, netlist, calibrate, read, rhspread=None):
    """trim search at one temperature, outputs at the frozen code at both"""
    lines = [
        f"drift: code found at {calibrate} C, outputs read at {read} C",
        f".include {header}",
        # a later .temp overrides the header's and, unlike an option set in .control,
        # survives the reset before every trial of the search
        f".temp {calibrate}",
        f".include {netlist}",
        f".include {ROOT}/cells/startcal_analog.spice",
        f".include {ROOT}/cells/refloop.spice",
    ]
    if rhspread is not None:
        # after the level file, whose own default would otherwise stand
        lines.append(f".param rhspread={rhspread}")
    lines += [
        spice.expand_includes(ROOT / "benches/frozen.inc"),
        spice.expand_includes(ROOT / "benches/trim_search.inc"),
        "",
        ".control",
        "set num_threads=1",
        *readings("calibrated"),
        "",
        "* no reset here, since a reset would restore the deck's temperature",
        f"option temp = {read}",
        *readings("read"),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def parse(log, calibrate, read, vdd):
    """code and the four outputs at both temperatures from one run's log"""
    found = measure.failures(log)
    if found:
        raise DriftError(f"simulation failed: {found[0]}")

    values = {}
    temperatures = []
    for line in log.splitlines():
        line = line.strip()
        match = TEMPERATURE_LINE.match(line)
        if match:
            temperatures.append(float(match.group(1)))
            continue
        match = VALUE_LINE.match(line)
        if match:
            name, raw = match.groups()
            try:
                values[name] = float(raw)
            except ValueError:
                raise DriftError(f"garbled value for {name}: {raw!r}") from None

    # the last two analyses are the readings, at the calibration and the other temperature
    if len(temperatures) < 2 or temperatures[-2] != calibrate or temperatures[-1] != read:
        raise DriftError(f"readings not at {calibrate} and {read} C: analyses at {temperatures[-2:]}")

    names = ["code", "calibrated_vdd", "read_vdd"]
    names += [f"{prefix}_i{out}" for prefix in ("calibrated", "read") for out in OUTPUTS]
    missing = [name for name in names if name not in values]
    if missing:
        raise DriftError("simulation printed no " + ", ".join(missing))
    for name in ("calibrated_vdd", "read_vdd"):
        if abs(values[name] - vdd) > SUPPLY_TOLERANCE * vdd:
            raise DriftError(f"supply sweep stopped at {values[name]} V, short of {vdd} V")
    for name in names[3:]:
        if not values[name] > 0:
            raise DriftError(f"{name} is {values[name]}, no output current")

    return {
        "code": int(round(values["code"])),
        "calibrated": [values[f"calibrated_i{out}"] for out in OUTPUTS],
        "read": [values[f"read_i{out}"] for out in OUTPUTS],
    }


def change(result, target):
    """signed change of the output that moves most, in % of the target"""
    shifts = [100 * (read - calibrated) / target for calibrated, read in zip(result["calibrated"], result["read"])]
    if len(shifts) != len(OUTPUTS):
        raise DriftError(f"{len(shifts)} outputs read, not {len(OUTPUTS)}")
    return max(shifts, key=abs)


def summarise(cold_to_hot, hot_to_cold, target):
    figures = {}
    for name, result in (("cold_to_hot", cold_to_hot), ("hot_to_cold", hot_to_cold)):
        figures[f"{name}_signed_pct"] = change(result, target)
        figures[f"{name}_pct"] = abs(figures[f"{name}_signed_pct"])
    figures["code_cold"] = cold_to_hot["code"]
    figures["code_hot"] = hot_to_cold["code"]
    figures["change_pct"] = max(figures["cold_to_hot_pct"], figures["hot_to_cold_pct"])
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
        spice.write_spiceinit(folder)
        results = []
        for calibrate, read, name in ((COLD, HOT, "cold_to_hot"), (HOT, COLD, "hot_to_cold")):
            log = spice.run(folder, name, deck(header, netlist, calibrate, read, rhspread))
            results.append(parse(log, calibrate, read, vdd))
    except spice.SpiceError as error:
        raise DriftError(str(error)) from None
    return summarise(results[0], results[1], target)


if __name__ == "__main__":
    try:
        figures = main(os.environ)
    except DriftError as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
