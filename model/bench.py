import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure
import startcal
from startcal import ModelError

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

# mismatch draws: copies of each test structure in one operating point
CORE_COPIES = 25
FOLD_COPIES = 30
UNIT_COPIES = 200
PAIR_COPIES = 100
STATISTICAL_SEED = 4021

FOLD_SINK_HIGH = 100e-6
FOLD_SINK_LOW = 90e-6
PAIR_STEP = 1e-3
OUTPUT_VOLTS = 0.6
UNTRIMMED_CODES = (0, 64, 127)
DRAWS = 20000
MODEL_SEED = 7
NGSPICE_MINUTES = 10

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VREF",
               "SIGNOFF_REXT", "SIGNOFF_RSPREAD")


class Corner:
    def __init__(self, environ):
        missing = [name for name in ENVIRONMENT if not environ.get(name)]
        if missing:
            raise ModelError("environment lacks " + ", ".join(missing))
        self.folder = Path(environ["SIGNOFF_DIR"]).resolve()
        self.header = Path(environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
        self.name = environ["SIGNOFF_CORNER"]
        try:
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vref = float(environ["SIGNOFF_VREF"])
            self.rext = float(environ["SIGNOFF_REXT"])
            self.rspread = float(environ["SIGNOFF_RSPREAD"])
        except ValueError as error:
            raise ModelError(f"corner parameter garbled: {error}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"missing {path}")
        self.netlist_text = self.netlist.read_text()


def expand_includes(path):
    """bench include files with $ROOT resolved, inlined"""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", line, re.IGNORECASE)
        if match:
            lines.append(expand_includes(ROOT / match.group(1)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def write_spiceinit(folder):
    osdi = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise ModelError(f"missing kit model {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(corner, name, text):
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(text)
    start = time.monotonic()
    try:
        # line-buffered, so that the solver's notes stay in order with the printed values
        command = ["ngspice", "-b", deck.name]
        if shutil.which("stdbuf"):
            command = ["stdbuf", "-oL", "-eL"] + command
        result = subprocess.run(command, cwd=corner.folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=60 * NGSPICE_MINUTES)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice ran past {NGSPICE_MINUTES} minutes") from None
    output = result.stdout
    log.write_text(output)
    print(f"# {name}: {time.monotonic() - start:.1f} s", file=sys.stderr)
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exit {result.returncode}, see {log}")
    found = measure.failures(output)
    if found:
        raise ModelError(f"{name}: {found[0]} (see {log})")
    return measure.parse_values(output)


def prints(names):
    return "\n".join(f"print {name}" for name in names)


def alter_code(code):
    # alterparam takes one parameter a line
    return "\n".join(f"alterparam b{bit}={(code >> bit) & 1}" for bit in range(7))


def includes(corner, header=None):
    return f".include {header or corner.header}\n.include {corner.netlist}\n"


# whole ip: dc trim search, frozen code, noise and fixed codes

def ip_deck(corner):
    nodes = {"node_m": "xdut.m", "node_ng": "xdut.ng", "node_idac": "xdut.idac", "node_ncas": "xdut.ncas",
             "node_dg": "xdut.dg", "node_mid": "xdut.xdac.mid6", "node_x": "xdut.xref.x", "node_vdd": "vdd"}
    lines = [
        "model: whole ip, dc trim search, frozen code, noise and fixed codes",
        includes(corner).rstrip(),
        f".include {ROOT}/cells/startcal_analog.spice",
        f".include {ROOT}/cells/refloop.spice",
        expand_includes(ROOT / "benches/frozen.inc"),
        "hn1 n1 0 vout1 1",
        expand_includes(ROOT / "benches/trim_search.inc"),
        ".control",
        "let supply_top = @vsupply[dc]",
        'set top = "$&supply_top"',
    ]

    def read(tag, index):
        block = [f"let {tag}_code = 0", "let weight = 1"]
        for bit in range(7):
            block += [f"if v(b{bit}){index} gt v(vdd){index}/2", f"  let {tag}_code = {tag}_code + weight", "end",
                      "let weight = weight * 2"]
        names = [f"{tag}_code"]
        for out in range(1, 5):
            block.append(f"let {tag}_out{out} = -i(vout{out}){index}")
            names.append(f"{tag}_out{out}")
        return block, names

    # the search leaves the operating point of the frozen code as the current plot; a failed one
    # would leave a sweep there, whose vectors are longer than one
    lines.append("let frozen_points = length(v(vdd))")
    block, names = read("frozen", "")
    lines += block
    names.append("frozen_points")
    for name, node in nodes.items():
        lines.append(f"let {name} = v({node})")
        names.append(name)
    lines.append(prints(names))

    lines += ["* output 1 at 100 khz, every device listed", "reset",
              "noise v(n1) vrefsrc lin 1 100k 100k 1", "print all > ip_noise.txt"]

    # each operating point is the last point of a slow power-up, as in the search
    for code in UNTRIMMED_CODES:
        lines += [alter_code(code), "reset", "dc vsupply 0 $top 0.01", "let last = length(v(vdd)) - 1"]
        block, names = read(f"fixed{code}", "[last]")
        lines += block
        lines.append(prints(names))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# reference loop with its copies held at the voltages of the whole ip

def refloop_deck(corner, ip):
    supply = ip["node_vdd"]
    return "\n".join([
        "model: reference loop, master and dac reference copies",
        includes(corner).rstrip(),
        f".include {ROOT}/cells/refloop.spice",
        "* straight to source stepping, as in the whole ip",
        ".option gminsteps=0",
        "vsupply vsup 0 {vdd}",
        "rsupply vsup vdd 1",
        "ven en 0 {vdd}",
        "vrefsrc vrs 0 {vref}",
        "rref vrs vref 1k",
        "xref vdd 0 en vref pg pg pcas ncas itop idac pgood_a refloop",
        "",
        "* copies held at the ip's node voltages, scaled with the supply for the power-up sweep",
        f"eitop itop_hold 0 vdd 0 {ip['node_ng'] / supply}",
        "vitop itop itop_hold 0",
        f"eidac idac_hold 0 vdd 0 {ip['node_idac'] / supply}",
        "vidac idac idac_hold 0",
        "",
        "* set resistor copy at the reference voltage",
        "vset set_top 0 {vref}",
        "vset_sense set_top set_end 0",
        "xrset set_end 0 0 rppd w=2u l={59u*rspread}",
        "",
        ".control",
        "let supply_top = @vsupply[dc]",
        "dc vsupply 0 $&supply_top 0.01",
        "let last = length(v(vdd)) - 1",
        "let loop_top = i(vitop)[last]",
        "let loop_dac = i(vidac)[last]",
        "let loop_x = v(xref.x)[last]",
        "let loop_set = i(vset_sense)[last]",
        "let loop_vdd = v(vdd)[last]",
        prints(["loop_top", "loop_dac", "loop_x", "loop_set", "loop_vdd"]),
        ".endc",
        ".end",
        "",
    ])


def refloop_figures(corner, loop):
    if abs(measure.require(loop, "loop_vdd") - corner.vdd) > 0.02 * corner.vdd:
        raise ModelError("reference loop sweep stopped short of the supply")
    x = measure.require(loop, "loop_x")
    i_r = x * measure.require(loop, "loop_set") / corner.vref
    return {
        "ota_offset_mv": 1e3 * (x - corner.vref),
        "master_copy_ratio": measure.require(loop, "loop_top") / i_r,
        "dac_copy_ratio": measure.require(loop, "loop_dac") / (startcal.DAC_COPY * i_r),
    }


# dac7 at every code into the core's master, set resistor, fold

def blocks_deck(corner, ip):
    vref = corner.vref
    lines = [
        "model: set resistor, dac7 into the core at every code, fold",
        includes(corner).rstrip(),
        f".param vncas={ip['node_ncas']}",
        "vsupply vdd 0 {vdd}",
        "",
        "* set resistor and two lengths of the same rppd at the same field",
        "vset set_top 0 {vref}",
        "vset_sense set_top set_end 0",
        "xrset set_end 0 0 rppd w=2u l={59u*rspread}",
        "vshort short_top 0 {vref/2}",
        "vshort_sense short_top short_end 0",
        "xrshort short_end 0 0 rppd w=2u l=29.5u",
        "vlong long_top 0 {vref}",
        "vlong_sense long_top long_end 0",
        "xrlong long_end 0 0 rppd w=2u l=59u",
        "",
        "* master and dac reference fed with the set current, as the pmirror copies feed them",
        "fmaster vdd ng vset_sense 1",
        "fdac vdd idac vset_sense {2/13}",
        "xdac vdd 0 idac dout b0 b1 b2 b3 b4 b5 b6 bb0 bb1 bb2 bb3 bb4 bb5 bb6 done doneb dg dcas dac7",
        "vdout dout m 0",
        "xcore 0 ng ng m ncas ncas out1 out2 out3 out4 repl core",
        "vncas ncas 0 {vncas}",
        f"vrepl repl 0 {vref}",
    ]
    lines += [f"vout{out} out{out} 0 {OUTPUT_VOLTS}" for out in range(1, 5)]
    lines.append("* code as a swept voltage, one bit a source")
    lines.append("vcode code 0 0")
    for bit in range(7):
        level = f"(floor((v(code) + 0.5) / {1 << bit}) - 2 * floor((v(code) + 0.5) / {2 << bit}))"
        lines.append(f"bvb{bit} b{bit} 0 v = {{vdd}} * {level}")
        lines.append(f"bvbb{bit} bb{bit} 0 v = {{vdd}} * (1 - {level})")
    lines += [
        "vdone done 0 0",
        "vdoneb doneb 0 {vdd}",
        "",
        "* fold on, its input sunk as the replica sinks it",
        "xfold vdd 0 fin fout fold_en 0 dg dcas ncas fold_rgate vref_fold fin fold",
        "vfold_en fold_en 0 {vdd}",
        f"vvref vref_fold 0 {vref}",
        f"ifold fin 0 {FOLD_SINK_HIGH}",
        "* output held at the trip point, where the comparator decides",
        f"vfout fout 0 {vref}",
        "",
        ".control",
    ]
    lines += [
        "dc vcode 0 127 1",
        "let code_read = 0 * v(code)",
    ]
    for bit in range(7):
        lines.append(f"let code_read = code_read + {1 << bit} * (v(b{bit}) gt {corner.vdd / 2})")
    names = []
    for code in range(startcal.CODES):
        lines += [
            f"let read_{code} = code_read[{code}]",
            f"let dac_{code} = i(vdout)[{code}]",
            f"let set_{code} = i(vset_sense)[{code}]",
            f"let repl_{code} = -i(vrepl)[{code}]",
            f"let out_{code} = -(i(vout1) + i(vout2) + i(vout3) + i(vout4))[{code}] / 4",
        ]
        names += [f"read_{code}", f"dac_{code}", f"set_{code}", f"repl_{code}", f"out_{code}"]
    lines.append(prints(names))
    lines += [
        "let short_current = i(vshort_sense)[0]",
        "let long_current = i(vlong_sense)[0]",
        "let fold_high = i(vfout)[0]",
        prints(["short_current", "long_current", "fold_high"]),
        f"alter ifold dc = {FOLD_SINK_LOW}",
        "op",
        "let fold_low = i(vfout)",
        "let fold_set = i(vset_sense)",
        prints(["fold_low", "fold_set"]),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# mismatch: many copies of a structure in one operating point, each instance its own draw

def mismatch_preamble(corner, title, header):
    return [
        f"model: mismatch of {title}",
        "* the header is the model's own: the kit's mismatch sections and a fixed seed",
        includes(corner, header).rstrip(),
        "vsupply vdd 0 {vdd}",
    ]


def core_mismatch_deck(corner, ip, header):
    lines = mismatch_preamble(corner, "the replica against the outputs", header)
    lines.append(f"vncas ncas 0 {ip['node_ncas']}")
    names = []
    for copy in range(CORE_COPIES):
        lines += [
            f"icore{copy} vdd ng{copy} 100u",
            f"xcore{copy} 0 ng{copy} ng{copy} m{copy} ncas ncas o1_{copy} o2_{copy} o3_{copy} o4_{copy} r{copy} core",
            f"vr{copy} r{copy} 0 {corner.vref}",
        ]
        lines += [f"vo{out}_{copy} o{out}_{copy} 0 {OUTPUT_VOLTS}" for out in range(1, 5)]
        names.append(f"core{copy}_r")
        names += [f"core{copy}_o{out}" for out in range(1, 5)]
    lines += [".control", "op"]
    for copy in range(CORE_COPIES):
        lines.append(f"let core{copy}_r = -i(vr{copy})")
        lines += [f"let core{copy}_o{out} = -i(vo{out}_{copy})" for out in range(1, 5)]
    lines += [prints(names), ".endc", ".end", ""]
    return "\n".join(lines)


def fold_mismatch_deck(corner, ip, header):
    lines = mismatch_preamble(corner, "the fold at the trip point", header)
    lines += [
        f"vncas ncas 0 {ip['node_ncas']}",
        f"vvref vref_fold 0 {corner.vref}",
        "vfold_en fold_en 0 {vdd}",
        "",
        "* bias lines from one dac7 at code 0, fed from a copy of the set resistor",
        "vset set_top 0 {vref}",
        "vset_sense set_top set_end 0",
        "xrset set_end 0 0 rppd w=2u l={59u*rspread}",
        "fdac vdd idac vset_sense {2/13}",
        "xdac vdd 0 idac dout 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd 0 vdd dg dcas dac7",
        f"vdout dout 0 {ip['node_m']}",
    ]
    for copy in range(FOLD_COPIES):
        lines += [
            f"xfold{copy} vdd 0 fin{copy} fout{copy} fold_en 0 dg dcas ncas frg{copy} vref_fold fin{copy} fold",
            f"ifold{copy} fin{copy} 0 {FOLD_SINK_HIGH}",
            f"vfo{copy} fout{copy} 0 {corner.vref}",
        ]
    lines += [".control", "op"]
    lines += [f"let fold{copy} = i(vfo{copy})" for copy in range(FOLD_COPIES)]
    lines += [prints([f"fold{copy}" for copy in range(FOLD_COPIES)]), ".endc", ".end", ""]
    return "\n".join(lines)


def unit_mismatch_deck(corner, ip, header):
    netlist = corner.netlist_text
    unit_model, unit_params = measure.instance_device(netlist, "dac7", "xu0a")
    tail_model, tail_params = measure.instance_device(netlist, "strongarm", "xtail")
    pair_model, pair_params = measure.instance_device(netlist, "strongarm", "xinr")
    lines = mismatch_preamble(corner, "dac units and comparator pairs", header)
    lines += [
        f"vunit_gate unit_gate 0 {ip['node_dg']}",
        "",
        "* pairs in evaluation, inputs balanced and then one step apart",
        "vsweep sweep 0 0",
        f"vcm cm 0 {corner.vref}",
        f"epair_r gate_r cm sweep 0 {PAIR_STEP / 2}",
        f"epair_v gate_v cm sweep 0 {-PAIR_STEP / 2}",
    ]
    for copy in range(UNIT_COPIES):
        lines += [
            f"xunit{copy} ud{copy} unit_gate vdd vdd {unit_model} {unit_params}",
            f"vud{copy} ud{copy} 0 {ip['node_mid']}",
        ]
    for copy in range(PAIR_COPIES):
        lines += [
            f"xtail{copy} tail{copy} vdd 0 0 {tail_model} {tail_params}",
            f"xinr{copy} dr{copy} gate_r tail{copy} 0 {pair_model} {pair_params}",
            f"xinv{copy} dv{copy} gate_v tail{copy} 0 {pair_model} {pair_params}",
            f"vdr{copy} dr{copy} 0 {{vdd}}",
            f"vdv{copy} dv{copy} 0 {{vdd}}",
        ]
    lines += [".control", "dc vsweep 0 1 1"]
    names = []
    for copy in range(UNIT_COPIES):
        lines.append(f"let unit{copy} = -i(vud{copy})[0]")
        names.append(f"unit{copy}")
    for copy in range(PAIR_COPIES):
        lines += [f"let pair{copy}_zero = (i(vdv{copy}) - i(vdr{copy}))[0]",
                  f"let pair{copy}_step = (i(vdv{copy}) - i(vdr{copy}))[1]"]
        names += [f"pair{copy}_zero", f"pair{copy}_step"]
    lines += [prints(names), ".endc", ".end", ""]
    return "\n".join(lines)


def comparator_deck(corner):
    text = (ROOT / "benches/comparator.sp").read_text().splitlines()
    return "\n".join([text[0], includes(corner).rstrip()] + text[1:]) + "\n"


# block figures

def ip_figures(ip):
    if measure.require(ip, "frozen_points") != 1:
        raise ModelError("the operating point of the frozen code failed")
    code = int(measure.require(ip, "code"))
    if int(measure.require(ip, "frozen_code")) != code:
        raise ModelError(f"frozen operating point holds code {ip['frozen_code']:.0f}, the search found {code}")
    outputs = [measure.require(ip, f"frozen_out{out}") for out in range(1, 5)]
    fixed = {}
    for wanted in UNTRIMMED_CODES:
        if int(measure.require(ip, f"fixed{wanted}_code")) != wanted:
            raise ModelError(f"fixed-code operating point holds code {ip[f'fixed{wanted}_code']:.0f}, not {wanted}")
        fixed[wanted] = float(np.mean([measure.require(ip, f"fixed{wanted}_out{out}") for out in range(1, 5)]))
    for name in ("node_m", "node_ng", "node_idac", "node_ncas", "node_dg", "node_mid", "node_x", "node_vdd"):
        measure.require(ip, name)
    return code, float(np.mean(outputs)), fixed


def block_figures(corner, blocks):
    feed = []
    gain = []
    replica = []
    output = []
    for code in range(startcal.CODES):
        if int(measure.require(blocks, f"read_{code}")) != code:
            raise ModelError(f"dac sweep point {code} holds code {blocks[f'read_{code}']:.0f}")
        set_current = measure.require(blocks, f"set_{code}")
        dac = measure.require(blocks, f"dac_{code}")
        master = set_current + dac
        feed.append(set_current)
        gain.append(dac / (startcal.DAC_COPY * set_current))
        replica.append(measure.require(blocks, f"repl_{code}") / master)
        output.append(measure.require(blocks, f"out_{code}") / master)

    sheet, end = measure.sheet_and_end(29.5, measure.require(blocks, "short_current"), corner.vref / 2,
                                       59.0, measure.require(blocks, "long_current"), corner.vref,
                                       startcal.SET_WIDTH_UM)
    ratio, half = measure.fold_line(FOLD_SINK_HIGH, FOLD_SINK_LOW, measure.require(blocks, "fold_high"),
                                    measure.require(blocks, "fold_low"))
    header = corner.header.read_text()
    return {
        "vref": corner.vref,
        "rext": corner.rext,
        "rspread": corner.rspread,
        "sheet_ohm": sheet,
        "sheet_typical_ohm": sheet * measure.kit_sheet(header, "res_typ") / measure.kit_sheet(header),
        "end_ohm": end,
        "set_current_ua": 1e6 * float(np.mean(feed)),
        "dac_gain": gain,
        "replica_ratio": replica,
        "output_ratio": output,
        "fold_ratio": float(ratio),
        "half_fraction": float(half) / measure.require(blocks, "fold_set"),
    }


def mismatch_figures(cores, folds, units):
    ratios = []
    for copy in range(CORE_COPIES):
        replica = measure.require(cores, f"core{copy}_r")
        ratios += [measure.require(cores, f"core{copy}_o{out}") / replica for out in range(1, 5)]
    fold = [measure.require(folds, f"fold{copy}") for copy in range(FOLD_COPIES)]
    unit = [measure.require(units, f"unit{copy}") for copy in range(UNIT_COPIES)]
    offsets = measure.pair_offset([measure.require(units, f"pair{copy}_zero") for copy in range(PAIR_COPIES)],
                                  [measure.require(units, f"pair{copy}_step") for copy in range(PAIR_COPIES)],
                                  PAIR_STEP)
    return {
        "replica_sigma_pct": measure.spread_pct(ratios),
        "fold_sigma_pct": measure.spread_pct(fold),
        "dac_unit_sigma_pct": measure.spread_pct(unit),
        "offset_sigma_mv": 1e3 * measure.sigma(offsets),
    }


def main():
    started = time.monotonic()
    corner = Corner(os.environ)
    corner.folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(corner.folder)

    ip = run_deck(corner, "ip", ip_deck(corner))
    code_transistors, out_transistors, fixed_transistors = ip_figures(ip)
    noise, noise_total = measure.noise_blocks((corner.folder / "ip_noise.txt").read_text(),
                                              measure.core_roles(corner.netlist_text))

    figures = block_figures(corner, run_deck(corner, "blocks", blocks_deck(corner, ip)))
    figures.update(refloop_figures(corner, run_deck(corner, "refloop", refloop_deck(corner, ip))))
    spreads = []
    for index, (name, deck) in enumerate((("cores", core_mismatch_deck), ("folds", fold_mismatch_deck),
                                          ("units", unit_mismatch_deck))):
        header = corner.folder / f"statistical_{name}.spice"
        header.write_text(measure.statistical_header(corner.header.read_text(), STATISTICAL_SEED + index))
        spreads.append(run_deck(corner, f"mismatch_{name}", deck(corner, ip, header)))
    figures.update(mismatch_figures(*spreads))
    comparator = run_deck(corner, "comparator", comparator_deck(corner))
    figures["offset_mean_mv"] = measure.require(comparator, "offset_mv")
    figures["noise_pa"] = noise
    (corner.folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")

    checked = startcal.check_figures(figures)
    result = startcal.summary(checked, DRAWS, MODEL_SEED)
    if abs(result["noise_pa"] - noise_total) > 1e-3 * noise_total:
        raise ModelError(f"block noise adds to {result['noise_pa']:.4f} pA/rtHz, .noise gave {noise_total:.4f}")

    i_out_model = result["i_out_model_ua"] * 1e-6
    untrimmed = max(abs(startcal.untrimmed_output(checked, code) - fixed_transistors[code]) / fixed_transistors[code]
                    for code in UNTRIMMED_CODES)
    figures_out = {
        "agreement_pct": 100 * abs(i_out_model - out_transistors) / out_transistors,
        "yield_pct": result["yield_pct"],
        "code_error": abs(result["code_model"] - code_transistors),
        "untrimmed_pct": 100 * untrimmed,
        "error_3sigma_pct": result["error_3sigma_pct"],
        "error_before_pct": result["error_before_pct"],
        "error_after_pct": result["error_after_pct"],
        "code_model": result["code_model"],
        "code_transistors": code_transistors,
        "code_untrimmed": result["untrimmed_code"],
        "i_out_model_ua": result["i_out_model_ua"],
        "i_out_transistors_ua": 1e6 * out_transistors,
        "i_r_model_ua": result["i_r_model_ua"],
        "lsb_pct": result["lsb_pct"],
        "sheet_ohm": checked["sheet_ohm"],
        "sheet_typical_ohm": checked["sheet_typical_ohm"],
        "ota_offset_mv": checked["ota_offset_mv"],
        "master_copy_ratio": checked["master_copy_ratio"],
        "dac_copy_ratio": checked["dac_copy_ratio"],
        "fold_ratio": checked["fold_ratio"],
        "half_lsb": checked["half_fraction"] / (result["lsb_pct"] / 100),
        "replica_output_pct": 100 * float(np.max(np.abs(checked["output_ratio"] / checked["replica_ratio"] - 1))),
        "offset_mean_mv": checked["offset_mean_mv"],
        "offset_sigma_mv": checked["offset_sigma_mv"],
        "replica_sigma_pct": checked["replica_sigma_pct"],
        "fold_sigma_pct": checked["fold_sigma_pct"],
        "dac_unit_sigma_pct": checked["dac_unit_sigma_pct"],
        "noise_pa": result["noise_pa"],
        "noise_sim_pa": noise_total,
    }
    for code in UNTRIMMED_CODES:
        figures_out[f"untrimmed{code}_model_ua"] = 1e6 * startcal.untrimmed_output(checked, code)
        figures_out[f"untrimmed{code}_transistors_ua"] = 1e6 * fixed_transistors[code]
    for block, value in sorted(noise.items()):
        figures_out[f"noise_{block}_pa"] = value
    figures_out["runtime_s"] = time.monotonic() - started
    for name, value in figures_out.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
