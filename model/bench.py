import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure
import spice
import startcal
from startcal import ModelError

ROOT = spice.ROOT
DECKS = ROOT / "model/decks"

# mismatch draws: copies of each test structure in one operating point
COPIES = {"core": 25, "fold": 30, "unit": 200, "pair": 100}
STATISTICAL_SEED = 4021
PAIR_STEP = 1e-3
# about seven sigma of the widest spread, the dac unit's 1%
COPY_LIMIT_PCT = 7.0

# the output before trim is checked against the whole analog part at these codes
UNTRIMMED_CODES = (0, 64, 127)
# the fold's line, read with the pad held at the reference, is fitted over the codes that bring the
# replica this close to the target
FOLD_WINDOW = 0.1
DRAWS = 20000
MODEL_SEED = 7

# the whole ip's calibration runs to this long after the enable edge at 2 us; DONE comes at 30.5 us
CALIBRATION_STOP = 36e-6

# temperature sweeps of the hold state run from 85 to -40 C in steps of 1 C
SWEEP_TEMPERATURES = np.arange(85.0, -41.0, -1.0)

# the clocked pair's thermal noise is an estimate (ngspice has no periodic noise): both devices
# at their evaluation gm, over a bandwidth of the clock frequency, with an excess factor of one
BOLTZMANN = 1.380649e-23
PAIR_EXCESS = 1.0

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
               "SIGNOFF_VREF", "SIGNOFF_REXT", "SIGNOFF_RSPREAD", "SIGNOFF_FCLK")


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
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vref = float(environ["SIGNOFF_VREF"])
            self.rext = float(environ["SIGNOFF_REXT"])
            self.rspread = float(environ["SIGNOFF_RSPREAD"])
            self.fclk = float(environ["SIGNOFF_FCLK"])
            # the rhigh segment's own sheet, set only by the rows that move it
            self.rhspread = float(environ.get("SIGNOFF_RHSPREAD", "1"))
        except ValueError as error:
            raise ModelError(f"corner parameter garbled: {error}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"missing {path}")
        self.netlist_text = self.netlist.read_text()
        self.header_text = self.header.read_text()


def run_deck(corner, name, text):
    try:
        output = spice.run(corner.folder, name, text)
    except spice.SpiceError as error:
        raise ModelError(str(error)) from None
    found = measure.failures(output)
    if found:
        raise ModelError(f"{name}: {found[0]} (see {corner.folder / (name + '.log')})")
    return measure.parse_values(output)


def deck(corner, title, body, params=None, header=None, levels=(), netlist=()):
    """a deck of the model's own: the corner's models and cells, level files, typed-out lines, a body file"""
    includes = [header or corner.header, corner.netlist]
    # level files inlined, so that $ROOT in startcal's d_cosim line is resolved
    lines = [spice.expand_includes(ROOT / "cells" / f"{level}.spice") for level in levels]
    # after refloop's own default, as signoff places a row's parameters
    lines += [f".param rhspread={corner.rhspread}"] + list(netlist)
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    return spice.deck(f"model: {title}", includes, lines, DECKS / body)


# set resistor, typed out of refloop as it is drawn there

def set_resistor_copies(segments):
    """the whole set resistor, and its rppd segments alone with each rhigh segment shorted"""
    def node(name):
        return {"x": "top", "vss": "bottom"}.get(name, name)

    lines = []
    for name, kept in (("set_copy", ("rppd", "rhigh")), ("set_ppd", ("rppd",))):
        lines.append(f".subckt {name} top bottom")
        for segment in segments:
            first, second, bulk = (node(each) for each in segment["nodes"])
            if segment["kind"] in kept:
                lines.append(f"{segment['name']} {first} {second} {bulk} {segment['kind']} {segment['params']}")
            else:
                lines.append(f"v{segment['name'][1:]} {first} {second} 0")
        lines.append(f".ends {name}")
    return lines


def resistor_figures(corner, values):
    """rppd and rhigh parts of R_set at the corner's temperature and at each read temperature, and at the typical sheets"""
    figures = {}
    for end in ("cal", "cold", "room", "hot"):
        full = measure.require(values, f"full_{end}")
        ppd = measure.require(values, f"ppd_{end}")
        if not 0 < ppd <= full * (1 + 1e-9):
            raise ModelError(f"set resistor parts garbled at {end}: {ppd} of {full} ohm")
        figures[f"r_ppd_{end}_ohm"] = ppd
        figures[f"r_high_{end}_ohm"] = max(full - ppd, 0.0)
    typical = (figures["r_ppd_cal_ohm"] * measure.kit_sheet(corner.header_text, "res_typ", "rppd")
               / measure.kit_sheet(corner.header_text, None, "rppd"))
    if figures["r_high_cal_ohm"] > 0:
        typical += (figures["r_high_cal_ohm"] * measure.kit_sheet(corner.header_text, "res_typ", "rhigh")
                    / measure.kit_sheet(corner.header_text, None, "rhigh"))
    figures["r_set_ohm"] = measure.require(values, "full_cal")
    figures["r_set_typical_ohm"] = typical / corner.rspread
    figures["temp_cal"] = corner.temp
    figures["rppd_sheet_sigma_pct"] = measure.sheet_sigma_pct(corner.header_text, "rppd")
    figures["rhigh_sheet_sigma_pct"] = measure.sheet_sigma_pct(corner.header_text, "rhigh")
    return figures


# the analog path swept over every code, during the search and after DONE

def gray_index(code):
    """the swept value whose gray code is this code"""
    index = code
    shift = code >> 1
    while shift:
        index ^= shift
        shift >>= 1
    return index


def whole_codes(table):
    """the sweep's points at whole codes; the points between them only lead in"""
    if "v-sweep" not in table:
        raise ModelError("a code sweep table has no sweep column")
    keep = np.abs(table["v-sweep"] - np.round(table["v-sweep"])) < 1e-6
    return {name: values[keep] for name, values in table.items()}


def sweep_figures(corner, constants, search, hold):
    if len(search["v(b0)"]) != startcal.CODES or len(hold["i(vdout)"]) != startcal.CODES:
        raise ModelError("a code sweep stopped short")
    codes = sum((search[f"v(b{bit})"] > corner.vdd / 2).astype(int) << bit for bit in range(startcal.BITS))
    order = np.argsort(codes)
    if not np.array_equal(codes[order], np.arange(startcal.CODES)):
        raise ModelError("the code sweep does not hold every code once")
    search = {name: values[order] for name, values in search.items()}
    hold = {name: values[order] for name, values in hold.items()}
    for table, name in ((search, "search"), (hold, "hold")):
        if np.any(np.abs(table["v(vdd)"] - corner.vdd) > 0.02 * corner.vdd):
            raise ModelError(f"the {name} sweep ran off the supply")

    r_copy = corner.vref / search["i(vset_sense)"]
    i_r = search["v(xref.x)"] / r_copy
    # I_R does not depend on the code, so a point that did not converge shows as a jump of it
    if np.any(np.abs(i_r / np.median(i_r) - 1) > 5e-4):
        raise ModelError("the reference current moves by more than 0.05% across the code sweep")
    top = search["i(vitop)"]
    dac = search["i(vdout)"]
    master = top + dac
    replica = search["i(vrepl)"]
    rext_current = search["i(vpad)"]
    outputs = -np.stack([hold[f"i(vout{out})"] for out in range(1, 5)])

    # the replica and the outputs against the master at every code
    replica_ratio = replica / master
    output_ratio = outputs.mean(axis=0) / master
    for name, ratio in (("replica", replica_ratio), ("output", output_ratio)):
        if not np.all(np.abs(ratio - 1) < 0.05):
            raise ModelError(f"the {name} ratio leaves 1 by more than 5% at some code")

    # fold line near the trip point
    near = np.abs(replica * corner.rext / corner.vref - 1) < FOLD_WINDOW
    if near.sum() < 4:
        raise ModelError(f"only {near.sum()} codes bring the replica within {100 * FOLD_WINDOW:.0f}% of the target")
    slope, intercept = np.polyfit(replica[near], rext_current[near], 1)
    if slope <= 0:
        raise ModelError("the fold passes no current")
    return {
        "r_copy": r_copy,
        "i_r": i_r,
        "master": master,
        "outputs": outputs,
        "figures": {
            "ota_offset_mv": 1e3 * float(np.mean(search["v(xref.x)"]) - corner.vref),
            "master_copy_ratio": float(np.mean(top / i_r)),
            "dac_copy": constants["dac_copy"],
            "dac_copy_ratio": float(np.mean(search["i(vidac)"] / (constants["dac_copy"] * i_r))),
            "dac_gain": (dac / (constants["dac_copy"] * i_r)).tolist(),
            "replica_ratio": replica_ratio.tolist(),
            "output_ratio": output_ratio.tolist(),
            "fold_ratio": float(slope),
            "half_fraction": float(-intercept / slope / np.mean(i_r[near])),
        },
    }


def sweep_nodesets(corner, code):
    """every node of the searching state at one code, from the code sweep's raw file, which is then
    removed, since it holds some 20 MB"""
    path = corner.folder / "search_sweep.raw"
    names, values = measure.read_raw(path)
    points = np.flatnonzero(np.abs(values[:, 0] - gray_index(code)) < 1e-6)
    if points.size != 1:
        raise ModelError(f"the code sweep has no point at code {code}")
    nodes = measure.raw_nodes(names, values[points[0]])
    for name in ("ng", "mt", "repl", "xref.x"):
        if name not in nodes:
            raise ModelError(f"the code sweep's raw file has no node {name}")
    path.unlink()
    return [f".nodeset v({name})={value:.10e}" for name, value in nodes.items()]


# the hold state over temperature at the lowest and highest code

def hold_figures(corner, tables):
    """mean output at the calibration temperature and at each of the model's read temperatures"""
    figures = {}
    for code, table in tables.items():
        if "temp-sweep" not in table:
            raise ModelError(f"the hold sweep at code {code} has no temperature column")
        temps = table["temp-sweep"]
        if len(temps) != len(SWEEP_TEMPERATURES) or np.any(np.abs(temps - SWEEP_TEMPERATURES) > 1e-6):
            raise ModelError(f"the hold sweep at code {code} does not run from 85 to -40 C at 1 C")
        if np.any(np.abs(table["v(vdd)"] - corner.vdd) > 0.02 * corner.vdd):
            raise ModelError(f"the hold sweep at code {code} ran off the supply")
        outputs = -np.stack([table[f"i(vout{out})"] for out in range(1, 5)])
        if np.any(outputs <= 0):
            raise ModelError(f"an output carries no current in the hold sweep at code {code}")
        mean = outputs.mean(axis=0)
        for end, temp in [("cal", corner.temp)] + list(startcal.TEMPERATURES.items()):
            index = np.flatnonzero(np.abs(temps - temp) < 1e-6)
            if index.size != 1:
                raise ModelError(f"the hold sweep has no point at {temp} C")
            figures[f"hold_code{code}_{end}_a"] = float(mean[index[0]])
    return figures


# mismatch structures on the bias lines of one real analog path

def copy_instances(corner, master, counts):
    """copies on the bias lines of the real path; the core copies take the master's current at the
    model's code from a source of their own, because copies fed through a source controlled by the
    path's own current followed mreg's loop through source stepping and took over ten minutes"""
    def sizes(subckt, instance, *names):
        _, params = measure.instance_device(corner.netlist_text, subckt, instance)
        found = dict(field.split("=", 1) for field in params.split())
        return " ".join(f"{name}={found[key]}" for name, key in names)

    unit = sizes("dac7", "xu0a", ("unit_w", "w"), ("unit_l", "l")) + " " + sizes("dac7", "xc0", ("cas_w", "w"),
                                                                                   ("cas_l", "l"))
    pair = (sizes("strongarm", "xinr", ("pair_w", "w"), ("pair_l", "l"), ("pair_ng", "ng")) + " "
            + sizes("strongarm", "xtail", ("tail_w", "w"), ("tail_l", "l"), ("tail_ng", "ng")))
    lines = []
    for copy in range(counts["core_copies"]):
        lines += [f"xcore{copy} ng{copy} ncas repl core_copy", f"icore{copy} vdd ng{copy} {master:.6e}"]
    lines += [f"xfold{copy} vdd repl_en repl_enb dg dcas ncas vref ng fold_copy" for copy in range(counts["fold_copies"])]
    lines += [f"xunit{copy} vdd dg dcas mt unit_copy {unit}" for copy in range(counts["unit_copies"])]
    lines += [f"xpair{copy} vdd gate_r gate_v pair_copy {pair}" for copy in range(counts["pair_copies"])]
    return lines


def copy_nodesets(path_nodes, counts):
    """starting points for the mismatch deck, each copy's nodes at the real path's own: from nothing,
    source stepping through mreg's loop with every copy attached took over ten minutes"""
    nodes = {name: value for name, value in path_nodes.items() if "#" not in name and not name.startswith("n.")}
    for name in ("ng", "repl", "mt"):
        if name not in nodes:
            raise ModelError(f"the operating point at the model's code has no node {name}")
    lines = [f".nodeset v({name})={value:.9e}" for name, value in nodes.items()]
    for copy in range(counts["core_copies"]):
        lines.append(f".nodeset v(ng{copy})={nodes['ng']:.9e}")
        lines += [f".nodeset v(xcore{copy}.{name})={value:.9e}" for name, value in nodes.items() if name.startswith("xcore.")]
    for copy in range(counts["fold_copies"]):
        lines += [f".nodeset v(xfold{copy}.{inner})={nodes['repl']:.9e}" for inner in ("fin", "sink")]
        lines += [f".nodeset v(xfold{copy}.{name})={value:.9e}" for name, value in nodes.items() if name.startswith("xfold.")]
    return lines


def spread_checked(name, samples, limit_pct):
    """a copy far from the others is an operating point gone astray, not mismatch"""
    samples = np.asarray(samples, dtype=float)
    worst = 100 * np.max(np.abs(samples / np.median(samples) - 1))
    if worst > limit_pct:
        raise ModelError(f"a {name} copy lies {worst:.2f}% from the median")
    return measure.spread_pct(samples)


def mismatch_figures(values):
    ratios = []
    for copy in range(COPIES["core"]):
        replica = measure.require(values, f"core_r_{copy}")
        ratios += [measure.require(values, f"core_o{out}_{copy}") / replica for out in range(1, 5)]
    fold = [measure.require(values, f"fold_{copy}") for copy in range(COPIES["fold"])]
    unit = [measure.require(values, f"unit_{copy}") for copy in range(COPIES["unit"])]
    zero = [measure.require(values, f"pair_zero_{copy}") for copy in range(COPIES["pair"])]
    step = [measure.require(values, f"pair_step_{copy}") for copy in range(COPIES["pair"])]
    offsets = measure.pair_offset(zero, step, PAIR_STEP)
    gm = float(np.mean(np.abs(np.asarray(step) - np.asarray(zero)))) / PAIR_STEP
    return {
        "replica_sigma_pct": spread_checked("core", ratios, COPY_LIMIT_PCT),
        "fold_sigma_pct": spread_checked("fold", fold, COPY_LIMIT_PCT),
        "dac_unit_sigma_pct": spread_checked("dac unit", unit, COPY_LIMIT_PCT),
        "offset_sigma_mv": 1e3 * measure.sigma(offsets),
    }, gm


def whole_figures(corner, values, offset_mv):
    """code of the trim search, checked against its own trials, and the four outputs at each frozen code"""
    code = int(measure.require(values, "code"))
    decided = sum(1 << bit for bit in range(startcal.BITS)
                  if 1e3 * measure.require(values, f"margin_{bit}") < offset_mv)
    if code != decided:
        raise ModelError(f"the whole part's code {code} does not follow from its trials ({decided})")
    frozen = {}
    for fixed in (code,) + UNTRIMMED_CODES:
        supply = measure.require(values, f"frozen_{fixed}_vdd")
        if abs(supply - corner.vdd) > 0.02 * corner.vdd:
            raise ModelError(f"supply at {supply} V at the frozen code {fixed}")
        currents = [measure.require(values, f"frozen_{fixed}_i{out}") for out in range(1, 5)]
        if min(currents) <= 0:
            raise ModelError(f"an output carries no current at the frozen code {fixed}")
        frozen[fixed] = currents
    return code, frozen


def comparator_deck(corner):
    text = (ROOT / "benches/comparator.sp").read_text().splitlines()
    return "\n".join([text[0], f".include {corner.header}", f".include {corner.netlist}"] + text[1:]) + "\n"


def decision_noise_mv(corner, input_noise_v, pair_gm):
    """rms of the comparator's input difference at a decision: the analog path into it, simulated,
    and the input pair's own thermal noise, estimated"""
    kelvin = corner.temp + 273.15
    pair = math.sqrt(2 * 4 * BOLTZMANN * kelvin * PAIR_EXCESS / pair_gm * corner.fclk)
    return 1e3 * math.hypot(input_noise_v, pair)


def main():
    started = time.monotonic()
    corner = Corner(os.environ)
    corner.folder.mkdir(parents=True, exist_ok=True)
    try:
        spice.write_spiceinit(corner.folder)
    except spice.SpiceError as error:
        raise ModelError(str(error)) from None
    constants = measure.design_constants(corner.netlist_text)
    copies = set_resistor_copies(measure.set_resistor((ROOT / "cells/refloop.spice").read_text()))
    levels = ("refloop",)

    # set resistor against temperature
    figures = resistor_figures(corner, run_deck(corner, "resistor", deck(
        corner, "set resistor over temperature", "resistor.sp", netlist=copies)))

    # analog path at every code
    run_deck(corner, "sweep", deck(corner, "analog path at every code", "sweep.sp", {"code": 0}, levels=levels,
                                   netlist=copies + [f".include {DECKS / 'analog.inc'}"]))
    search = whole_codes(measure.read_columns(corner.folder / "search.txt"))
    hold = whole_codes(measure.read_columns(corner.folder / "hold.txt"))
    swept = sweep_figures(corner, constants, search, hold)
    figures.update(swept["figures"])
    figures["vref"] = corner.vref
    figures["rext"] = corner.rext
    figures["rspread"] = corner.rspread

    # the model's own code before the runs at that code
    comparator = run_deck(corner, "comparator", comparator_deck(corner))
    figures["offset_mean_mv"] = measure.require(comparator, "offset_mv")
    provisional = dict(figures, offset_sigma_mv=1.0, replica_sigma_pct=1.0, fold_sigma_pct=1.0,
                       dac_unit_sigma_pct=1.0, decision_noise_mv=0.0, noise_pa={"none": 0.0},
                       **{name: 1.0 for name in startcal.SCALARS if name.startswith("hold_")})
    code_model = startcal.calibrate(startcal.check_figures(provisional))["code"]

    # noise at that code
    # noise at that code, then the hold state over temperature, starting from the sweep's point there
    noise = run_deck(corner, "noise", deck(corner, "noise at the model's code, hold state over temperature", "noise.sp",
                                           {"code": gray_index(code_model), "code_top": gray_index(startcal.CODES - 1)},
                                           levels=levels, netlist=copies + [f".include {DECKS / 'analog.inc'}"]
                                           + sweep_nodesets(corner, code_model)))
    if measure.require(noise, "search_points") != 1:
        raise ModelError("the operating point at the model's code failed")
    blocks, noise_total = measure.noise_blocks((corner.folder / "output_noise.txt").read_text(),
                                               measure.core_roles(corner.netlist_text))
    figures["noise_pa"] = blocks
    figures.update(hold_figures(corner, {code: measure.read_columns(corner.folder / f"hold_code{code}.txt")
                                         for code in (0, startcal.CODES - 1)}))

    # mismatch under the model's own statistical header
    header = corner.folder / "statistical.spice"
    header.write_text(measure.statistical_header(corner.header_text, STATISTICAL_SEED))
    path_nodes = measure.parse_values((corner.folder / "search_nodes.txt").read_text())
    # the cores in a deck of their own: solved in one matrix with the other copies, the shared gate
    # lines took the sparse solver's fill-in from 2 s to 40 s at tt
    values = {}
    for name, groups in (("mismatch_core", ("core",)), ("mismatch", ("fold", "unit", "pair"))):
        counts = {f"{group}_copies": COPIES[group] if group in groups else 0 for group in COPIES}
        values.update(run_deck(corner, name, deck(
            corner, "mismatch of the " + ", ".join(groups) + " copies", "mismatch.sp",
            dict(counts, pair_step=PAIR_STEP, code=gray_index(code_model)), header=header, levels=levels,
            netlist=copies + [f".include {DECKS / 'analog.inc'}"] + copy_instances(corner, swept["master"][code_model], counts)
            + copy_nodesets(path_nodes, counts))))
    spreads, pair_gm = mismatch_figures(values)
    figures.update(spreads)
    figures["decision_noise_mv"] = decision_noise_mv(corner, measure.require(noise, "decision_noise_v"), pair_gm)
    (corner.folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")

    # the whole analog part at dc, which the model is not built from
    whole = run_deck(corner, "whole", deck(
        corner, "whole analog part at dc: trim search at the comparator's offset, outputs at fixed codes",
        "whole.sp", {"offset": 1e-3 * figures["offset_mean_mv"]}, levels=("startcal_analog", "refloop")))
    code_search, frozen = whole_figures(corner, whole, figures["offset_mean_mv"])

    # the whole ip's own calibration, with its comparator and logic
    calibration = run_deck(corner, "calibration", deck(
        corner, "whole ip calibration to just past DONE", "calibration.sp", {"stop": CALIBRATION_STOP},
        levels=("startcal", "startcal_analog", "refloop"),
        netlist=[spice.expand_includes(ROOT / "benches/powerup.inc")]))
    if measure.require(calibration, "calibration_stop") < CALIBRATION_STOP * (1 - 1e-6):
        raise ModelError("the calibration transient stopped short")
    done_time = measure.require(calibration, "done_time")
    if not 0 < done_time < CALIBRATION_STOP - 2e-6:
        raise ModelError(f"DONE rose at {done_time * 1e6:.2f} us, too late to read the outputs after it")
    code_transistors = int(measure.require(calibration, "code"))
    out_transistors = float(np.mean([measure.require(calibration, f"calibrated_{out}") for out in range(1, 5)]))

    checked = startcal.check_figures(figures)
    result = startcal.summary(checked, DRAWS, MODEL_SEED)
    if result["code_model"] != code_model:
        raise ModelError("the model's code moved between its two evaluations")
    if abs(result["noise_pa"] - noise_total) > 1e-3 * noise_total:
        raise ModelError(f"block noise adds to {result['noise_pa']:.4f} pA/rtHz, .noise gave {noise_total:.4f}")

    untrimmed = max(abs(startcal.untrimmed_output(checked, code) - np.mean(frozen[code])) / np.mean(frozen[code])
                    for code in UNTRIMMED_CODES)
    i_out_model = result["i_out_model_ua"] * 1e-6
    figures_out = {
        "agreement_pct": 100 * abs(i_out_model - out_transistors) / out_transistors,
        "yield_pct": result["yield_pct"],
        "code_error": abs(result["code_model"] - code_transistors),
        "untrimmed_pct": 100 * untrimmed,
        "error_3sigma_pct": result["error_3sigma_pct"],
        "error_3sigma_calibration_pct": result["error_3sigma_calibration_pct"],
        **{f"{kind}_{end}_pct": result[f"{kind}_{end}_pct"] for kind in ("drift", "circuit_drift")
           for end in startcal.TEMPERATURES},
        "error_before_pct": result["error_before_pct"],
        "error_after_pct": result["error_after_pct"],
        "code_model": result["code_model"],
        "code_transistors": code_transistors,
        "code_dc_search": code_search,
        "code_untrimmed": result["untrimmed_code"],
        "i_out_model_ua": result["i_out_model_ua"],
        "i_out_transistors_ua": 1e6 * out_transistors,
        "i_r_model_ua": result["i_r_model_ua"],
        "lsb_pct": result["lsb_pct"],
        "r_set_ohm": checked["r_set_ohm"],
        "r_set_typical_ohm": checked["r_set_typical_ohm"],
        "rhigh_share_pct": 100 * checked["r_high_cal_ohm"] / checked["r_set_ohm"],
        "ota_offset_mv": checked["ota_offset_mv"],
        "master_copy_ratio": checked["master_copy_ratio"],
        "dac_copy_ratio": checked["dac_copy_ratio"],
        "lsb_divider": constants["lsb_divider"],
        "replica_ratio_code": float(checked["replica_ratio"][result["code_model"]]),
        "output_ratio_code": float(checked["output_ratio"][result["code_model"]]),
        "fold_ratio": checked["fold_ratio"],
        "half_lsb": checked["half_fraction"] / (result["lsb_pct"] / 100),
        "offset_mean_mv": checked["offset_mean_mv"],
        "offset_sigma_mv": checked["offset_sigma_mv"],
        "decision_noise_mv": checked["decision_noise_mv"],
        "replica_sigma_pct": checked["replica_sigma_pct"],
        "fold_sigma_pct": checked["fold_sigma_pct"],
        "dac_unit_sigma_pct": checked["dac_unit_sigma_pct"],
        "noise_pa": result["noise_pa"],
        "noise_sim_pa": noise_total,
    }
    for code in UNTRIMMED_CODES:
        figures_out[f"untrimmed{code}_model_ua"] = 1e6 * startcal.untrimmed_output(checked, code)
        figures_out[f"untrimmed{code}_transistors_ua"] = 1e6 * float(np.mean(frozen[code]))
    for block, value in sorted(blocks.items()):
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
