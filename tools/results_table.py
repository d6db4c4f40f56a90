#!/usr/bin/env python3
"""Type out the results table of the README and the datasheet from signoff reports.

Usage: results_table.py CONFIG [CONFIG ...]

Each CONFIG is a signoff configuration (signoff/core.toml, signoff/startcal.toml); its report
is read from build/signoff/NAME/report.json, as the last `signoff run` of it left it.
"""

import json
import re
import sys
import tomllib
from pathlib import Path

ROW = re.compile(
    r"^(?P<worst>[-+0-9.eE]+) (?P<unit>\S+) \((?P<limit>[^)]*)\) at (?P<where>[^;]+)"
    r"(?:; (?P<count>\d+) values from (?P<least>[-+0-9.eE]+) to (?P<greatest>[-+0-9.eE]+))?"
)
STRETCH = re.compile(r"^stretch row (?P<name>\S+), (?P<verdict>[a-z ]+?)(?: on the \w+)?: (?P<rest>.*)$")
INSTANCE = re.compile(r"^x\S*\s.*\score\s*$", re.IGNORECASE)
COMMANDS = {
    "core_ground": "drawn geometry",
    "model": "model",
    "logic": "RTL",
    "flow": "routed logic",
    "drift": "extracted core",
}


def load_config(path):
    config = tomllib.loads(Path(path).read_text())
    specs = []
    benches = {}
    for name in [config.get("include")] if config.get("include") else []:
        included = tomllib.loads(Path(name).read_text())
        specs += included.get("spec", [])
        benches |= {bench["name"]: bench for bench in included.get("bench", [])}
    specs += config.get("spec", [])
    benches |= {bench["name"]: bench for bench in config.get("bench", [])}
    drawn = any(cell["name"] == "core" and "layout" in cell for cell in config.get("cell", []))
    return config.get("name", Path(path).stem), specs, benches, drawn


def holds_core(deck, seen=None):
    seen = seen or set()
    path = Path(deck)
    if path in seen or not path.exists():
        return False
    seen.add(path)
    for line in path.read_text().splitlines():
        if INSTANCE.match(line.strip()):
            return True
        include = re.match(r"^\.include\s+\$ROOT/(\S+)", line.strip())
        if include and holds_core(include.group(1), seen):
            return True
    return False


def source(spec, benches, drawn):
    bench = benches.get(spec["figure"].split(".")[0])
    if bench is None:
        return "not built"
    if "command" in bench:
        if bench["name"] not in COMMANDS:
            raise SystemExit(f"no source is known for the command bench {bench['name']}")
        return COMMANDS[bench["name"]]
    return "extracted core" if drawn and holds_core(bench["deck"]) else "schematic"


def rows(config_path):
    name, specs, benches, drawn = load_config(config_path)
    report = json.loads(Path("build/signoff", name, "report.json").read_text())
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    stretch = {}
    for note in report["checks"]["spec"].get("notes", []):
        found = STRETCH.match(note)
        if found:
            stretch[found.group("name")] = (found.group("verdict"), found.group("rest"))
    for spec in specs:
        about = spec.get("about", spec["name"])
        origin = source(spec, benches, drawn)
        if spec.get("stretch"):
            verdict, text = stretch.get(spec["name"], ("not reported", ""))
            status = f"{verdict} (stretch)"
        elif spec["name"] in items:
            item = items[spec["name"]]
            text = item["text"]
            status = {"pass": "met", "fail": "not met", "error": "no value"}[item["status"]]
            if text.startswith("there is no [[bench]]"):
                status = "not built"
        else:
            raise SystemExit(f"{name}: row {spec['name']} is not in the report")
        found = ROW.match(text)
        if status in ("not built", "not measured (stretch)") or origin == "not built":
            status = "not built" + (" (stretch)" if spec.get("stretch") else "")
            cells = [about, limit_text(spec), "", spec.get("unit", ""), "", "", "", status, "-"]
        elif found is None:
            raise SystemExit(f"{name}: row {spec['name']} reads '{text}', which is not a figure")
        else:
            least = found.group("least") or found.group("worst")
            greatest = found.group("greatest") or found.group("worst")
            cells = [about, found.group("limit"), found.group("worst"), found.group("unit"),
                     found.group("where").strip(), least, greatest, status, origin]
        yield "| " + " | ".join(cells) + " |"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    print("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From |")
    print("|---|---|---|---|---|---|---|---|---|")
    for config in argv[1:]:
        for row in rows(config):
            print(row)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
