import math
import re
from pathlib import Path

import numpy as np

from startcal import ModelError

VALUE_LINE = re.compile(r"^([A-Za-z_][\w.]*) = (\S+)\s*$")
FAILURES = re.compile(
    r"^\s*error|aborted|timestep too small|transient op failed|no such vector|singular matrix|"
    r"could not find|not found|unknown subckt|fatal",
    re.IGNORECASE,
)

# kit sections with mismatch, by library file
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib")


def parse_values(text):
    """every 'name = number' line; a name printed with anything but a number fails"""
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line.strip())
        if not match:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise ModelError(f"garbled value for {name}: {raw!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"value of {name} is not finite: {raw!r}")
        values[name] = value
    return values


def read_columns(path):
    """a table of ngspice's wrdata with one scale column and the vector names on its first line"""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"table unreadable: {error}") from None
    if len(lines) < 2:
        raise ModelError(f"{path} holds no rows")
    names = lines[0]
    if len(set(names)) != len(names):
        raise ModelError(f"{path} repeats a column name")
    try:
        rows = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise ModelError(f"{path} holds a garbled row") from None
    if rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise ModelError(f"{path} has rows that do not fit its {len(names)} columns")
    return {name: rows[:, index] for index, name in enumerate(names)}


def read_raw(path):
    """names and values of an ngspice binary raw file of real vectors: a row a point"""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise ModelError(f"raw file unreadable: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ModelError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    counts = [re.search(rf"^No\. {label}: (\d+)$", header, re.MULTILINE) for label in ("Variables", "Points")]
    if not all(counts) or not re.search(r"^Flags: real\s*$", header, re.MULTILINE):
        raise ModelError(f"{path} has no counts of real vectors")
    variables, points = (int(count.group(1)) for count in counts)
    names = re.findall(r"^\t(\d+)\t(\S+)\t\S+$", header, re.MULTILINE)
    if [int(index) for index, _ in names] != list(range(variables)):
        raise ModelError(f"{path} lists its variables out of order")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * variables * points:
        raise ModelError(f"{path} holds {len(body)} bytes, not {variables} vectors of {points} points")
    values = np.frombuffer(body, dtype="<f8").reshape(points, variables)
    return [name for _, name in names], values


def raw_nodes(names, row):
    """node voltages of one point, without the sweep, device-internal nodes and branch currents"""
    nodes = {}
    for name, value in zip(names[1:], row[1:]):
        match = re.match(r"^v\((.+)\)$", name)
        node = match.group(1) if match else name
        if "#" in node or node.startswith("n.") or name.startswith("i("):
            continue
        nodes[node] = float(value)
    return nodes


def require(values, name):
    if name not in values:
        raise ModelError(f"simulation printed no {name}")
    return values[name]


def failures(log_text):
    """lines that void a run; ngspice's warnings are notes of a step that it then recovered from
    (a singular matrix during source stepping, a failed stepping before the transient fallback)"""
    return [line.strip() for line in log_text.splitlines()
            if FAILURES.search(line) and not line.strip().lower().startswith("warning:")]


def _library_sections(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"kit library unreadable: {error}") from None
    return {match.lower() for match in re.findall(r"^\s*\.lib\s+(\S+)\s*$", text, re.IGNORECASE | re.MULTILINE)}


def statistical_header(header_text, seed):
    """the corner's header with the kit's mismatch sections and a fixed seed"""
    lines = []
    changed = set()
    for line in header_text.splitlines():
        match = re.match(r"^\s*\.lib\s+(\S+)\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and Path(match.group(1)).name in MISMATCH_LIBRARIES:
            path, section = match.groups()
            library = Path(path).name
            if not section.lower().endswith("_mismatch"):
                mismatch = section + "_mismatch"
                if mismatch.lower() not in _library_sections(path):
                    raise ModelError(f"{library} has no section {mismatch}")
                section = mismatch
            line = f".lib {path} {section}"
            changed.add(library)
        elif re.match(r"^\s*\.option\s+seed\s*=", line, re.IGNORECASE):
            continue
        lines.append(line)
    if "cornerMOSlv.lib" not in changed:
        raise ModelError("header loads no cornerMOSlv.lib section")
    lines.append(f".option seed={int(seed)}")
    return "\n".join(lines) + "\n"


def kit_sheet(header_text, section=None, resistor="rppd"):
    """sheet resistance of a kit resistor in the header's cornerRES section, or in another section of the file"""
    for line in header_text.splitlines():
        match = re.match(r"^\s*\.lib\s+(\S*cornerRES\.lib)\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            path, corner_section = match.groups()
            break
    else:
        raise ModelError("header loads no cornerRES.lib section")
    wanted = (section or corner_section).lower()
    inside = False
    try:
        library = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"kit library unreadable: {error}") from None
    for line in library.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".lib":
            inside = fields[1].lower() == wanted
        elif fields and fields[0].lower() == ".endl":
            inside = False
        elif inside:
            match = re.match(rf"^\s*\.param\s+rsh_{resistor}\s*=\s*(\S+)", line, re.IGNORECASE)
            if match:
                return float(match.group(1))
    raise ModelError(f"{path} gives no rsh_{resistor} in section {wanted}")


def sheet_sigma_pct(header_text, resistor):
    """the kit's bcs and wcs sheets taken as three sigma about the typical one"""
    typical = kit_sheet(header_text, "res_typ", resistor)
    low = kit_sheet(header_text, "res_bcs", resistor)
    high = kit_sheet(header_text, "res_wcs", resistor)
    if not low < typical < high:
        raise ModelError(f"kit sheets of {resistor} are not ordered: {low}, {typical}, {high}")
    return 100 * (high - low) / (6 * typical)


def spread_pct(samples):
    """100 sigma / |mean|"""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 2:
        raise ModelError("a spread needs at least two samples")
    mean = samples.mean()
    if mean == 0:
        raise ModelError("a spread about a zero mean")
    return float(100 * samples.std(ddof=1) / abs(mean))


def sigma(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.size < 2:
        raise ModelError("a spread needs at least two samples")
    return float(samples.std(ddof=1))


def pair_offset(difference_at_zero, difference_at_step, step):
    """V_os = -dI(0) step / (dI(step) - dI(0)), the input difference that balances the pair"""
    slope = np.asarray(difference_at_step, dtype=float) - np.asarray(difference_at_zero, dtype=float)
    if np.any(slope == 0):
        raise ModelError("a comparator pair has no gain")
    return -np.asarray(difference_at_zero, dtype=float) * step / slope


def fold_line(sink_high, sink_low, out_high, out_low):
    """I_rext = a (I_in - h): slope a and offset h from two sink currents"""
    ratio = (np.asarray(out_high, dtype=float) - np.asarray(out_low, dtype=float)) / (sink_high - sink_low)
    if np.any(ratio <= 0):
        raise ModelError("a fold copy passes no current")
    half = sink_high - np.asarray(out_high, dtype=float) / ratio
    return ratio, half


def sheet_and_end(length_short_um, current_short, volts_short, length_long_um, current_long, volts_long, width_um):
    """R(L) = R_sheet L / W + R_end, from two lengths"""
    short = volts_short / current_short
    long = volts_long / current_long
    sheet = (long - short) * width_um / (length_long_um - length_short_um)
    if sheet <= 0:
        raise ModelError("rppd sheet resistance is not positive")
    return sheet, short - sheet * length_short_um / width_um


def subckt_body(netlist_text, name):
    lines = []
    inside = False
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            inside = True
            continue
        if inside and fields[0].lower() == ".ends":
            return _join_continuations(lines)
        if inside:
            lines.append(line)
    raise ModelError(f"netlist holds no subckt {name}")


def _join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def instance_device(netlist_text, subckt, instance):
    """model and parameters of one kit device inside a cell, as the cell draws it"""
    for line in subckt_body(netlist_text, subckt):
        fields = line.split("$")[0].split()
        if fields and fields[0].lower() == instance:
            params = [field for field in fields[5:] if "=" in field]
            return fields[5], " ".join(params)
    raise ModelError(f"{subckt} holds no {instance}")


def device_lines(netlist_text, subckt):
    """kit devices of a cell: name, nodes and model of each instance"""
    devices = []
    for line in subckt_body(netlist_text, subckt):
        fields = line.split("$")[0].split()
        if len(fields) >= 6 and fields[0].lower().startswith("x") and fields[5].startswith("sg13_lv_"):
            devices.append((fields[0].lower(), [node.lower() for node in fields[1:5]], fields[5]))
    return devices


def count_units(netlist_text, subckt, gate, drain):
    """unit fingers of one copy: devices on that gate line with that drain node"""
    count = sum(1 for _, nodes, _ in device_lines(netlist_text, subckt) if nodes[1] == gate and nodes[0] == drain)
    if count == 0:
        raise ModelError(f"{subckt} has no device with gate {gate} and drain {drain}")
    return count


def design_constants(netlist_text):
    """the copy ratios that the cells draw: the dac reference copy of I_R and the units behind one lsb"""
    passes = count_units(netlist_text, "pmirror", "pg", "pa")
    dac_copies = count_units(netlist_text, "pmirror", "pg", "da")
    reference_units = count_units(netlist_text, "dac7", "dg", "ref_mid")
    # the turnaround's diode against its fingers that draw through the reference, the one under
    # the cascode line's drop included
    turnaround = count_units(netlist_text, "dac7", "idac", "idac")
    into_reference = count_units(netlist_text, "dac7", "idac", "dg") + count_units(netlist_text, "dac7", "idac", "dcas")
    gain = into_reference / turnaround
    return {"dac_copy": dac_copies / passes, "lsb_divider": passes * reference_units / (dac_copies * gain)}


def set_resistor(refloop_text, top="x", bottom="vss"):
    """the set resistor's kit segments in refloop, as written, with their own nodes"""
    segments = []
    for line in subckt_body(refloop_text, "refloop"):
        fields = line.split("$")[0].split()
        if fields and fields[0].lower().startswith("xrset"):
            if len(fields) < 5 or fields[4].lower() not in ("rppd", "rhigh"):
                raise ModelError(f"set resistor segment not understood: {line.strip()}")
            segments.append({"name": fields[0].lower(), "nodes": [node.lower() for node in fields[1:4]],
                             "kind": fields[4].lower(), "params": " ".join(fields[5:])})
    if not segments:
        raise ModelError("refloop holds no set resistor")
    ends = [node for segment in segments for node in segment["nodes"][:2]]
    if top not in ends or bottom not in ends:
        raise ModelError(f"set resistor does not run from {top} to {bottom}")
    return segments


def core_roles(netlist_text):
    """instance name to role in the core, from its connections (drain and source may be swapped)"""
    roles = {}
    for line in subckt_body(netlist_text, "core"):
        fields = line.split("$")[0].split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        drain, gate, source = fields[1].lower(), fields[2].lower(), fields[3].lower()
        ends = {drain, source}
        role = "core_other"
        if gate == "ngf" and ends == {"src1", "vss"}:
            role = "output_main"
        elif gate == "ncas" and ends == {"out1", "src1"}:
            role = "output_cascode"
        elif gate == "ng" and ends == {"m", "vss"}:
            role = "master_main"
        elif gate == "ncas" and ends == {"mt", "m"}:
            role = "master_cascode"
        roles[fields[0].lower()] = role
    if "output_main" not in roles.values() or "master_main" not in roles.values():
        raise ModelError("core netlist: no output 1 or master device found")
    return roles


MIRROR_GROUPS = (("xrpass", "pass"), ("xpass", "pass"), ("xrmas", "master_copy"), ("xmas", "master_copy"),
                 ("xrdac", "dac_copy"), ("xdac", "dac_copy"))
REFLOOP_GROUPS = {"xota": "ota", "xrset": "set_resistor", "xcbias": "bias", "xstart": "bias", "xgood": "bias"}
TOP_GROUPS = {"xdac": "dac", "xfilter": "filter", "xfold": "fold", "xcmp": "comparator", "xif": "interface"}


def noise_group(name, core):
    """block of one .noise contribution, from its instance path"""
    path = name.split(".")[1:]
    if path and path[0] == "xdut":
        path = path[1:]
    if len(path) < 2 or not (path[0] in TOP_GROUPS or path[0] in ("xcore", "xref")):
        return "bench"
    block = path[0]
    if block == "xcore":
        return core.get(path[1], "core_other")
    if block == "xref":
        if path[1] == "xmirror" and len(path) > 2:
            for prefix, group in MIRROR_GROUPS:
                if path[2].startswith(prefix):
                    return group
            return "mirror_other"
        for prefix, group in REFLOOP_GROUPS.items():
            if path[1].startswith(prefix):
                return group
        return "refloop_other"
    return TOP_GROUPS[block]


def noise_blocks(noise_text, core):
    """per-block noise in pA/rtHz from ngspice's per-device output noise at one frequency"""
    values = {}
    for line in noise_text.splitlines():
        match = re.match(r"^\s*(onoise_\S.*?) = (\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"garbled noise line: {line.strip()!r}") from None
    if "onoise_spectrum" not in values:
        raise ModelError("noise output holds no onoise_spectrum")
    total = values.pop("onoise_spectrum")
    names = set(values)

    # a device's total has no parent entry; its parts are NAME_suffix
    squares = {}
    for name, density in values.items():
        if name.rsplit("_", 1)[0] in names:
            continue
        group = noise_group(name[len("onoise_"):], core)
        squares[group] = squares.get(group, 0.0) + density**2
    if not squares:
        raise ModelError("noise output lists no device")
    blocks = {group: 1e12 * math.sqrt(square) for group, square in squares.items()}
    return blocks, 1e12 * total
