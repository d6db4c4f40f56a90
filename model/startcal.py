import json
import math

import numpy as np

CODES = 128
BITS = 7
OUTPUTS = 4

# design constants of cells/refloop.spice, cells/pmirror.spice and cells/dac7.spice
SET_LENGTH_UM = 59.0
SET_WIDTH_UM = 2.0
DAC_COPY = 2.0 / 13.0

ERROR_LIMIT_PCT = 3.0
SPREAD_LOW = 0.8
SPREAD_HIGH = 1.25
THREE_SIGMA_SHARE = 99.73

SCALARS = (
    "vref",
    "rext",
    "rspread",
    "sheet_ohm",
    "sheet_typical_ohm",
    "end_ohm",
    "ota_offset_mv",
    "master_copy_ratio",
    "dac_copy_ratio",
    "fold_ratio",
    "half_fraction",
    "offset_mean_mv",
    "offset_sigma_mv",
    "replica_sigma_pct",
    "fold_sigma_pct",
    "dac_unit_sigma_pct",
)
SPREADS = ("offset_sigma_mv", "replica_sigma_pct", "fold_sigma_pct", "dac_unit_sigma_pct")
POSITIVE = ("vref", "rext", "rspread", "sheet_ohm", "sheet_typical_ohm", "master_copy_ratio", "dac_copy_ratio",
            "fold_ratio", "half_fraction")
TABLES = ("dac_gain", "replica_ratio", "output_ratio")


class ModelError(ValueError):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"block figure {name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"block figure {name} is not finite: {value!r}")
    return value


def check_figures(figures):
    if not isinstance(figures, dict):
        raise ModelError("block figures must be a mapping")
    checked = {}
    for name in SCALARS:
        if name not in figures:
            raise ModelError(f"block figure {name} is missing")
        checked[name] = _number(name, figures[name])
    for name in POSITIVE:
        if checked[name] <= 0:
            raise ModelError(f"block figure {name} must be positive, got {checked[name]}")
    for name in SPREADS:
        if checked[name] <= 0:
            raise ModelError(f"spread {name} is {checked[name]}: a mismatch bench that draws nothing")

    for name in TABLES:
        table = figures.get(name)
        if not isinstance(table, (list, tuple, np.ndarray)) or len(table) != CODES:
            raise ModelError(f"block figure {name} must hold {CODES} codes")
        checked[name] = np.array([_number(f"{name}[{code}]", value) for code, value in enumerate(table)])
    for name in ("replica_ratio", "output_ratio"):
        if checked[name].min() <= 0:
            raise ModelError(f"block figure {name} must be positive at every code")
    if bit_weights(checked["dac_gain"]).min() <= 0:
        raise ModelError("block figure dac_gain has a bit that adds no current")

    noise = figures.get("noise_pa")
    if not isinstance(noise, dict) or not noise:
        raise ModelError("block figure noise_pa is missing or empty")
    checked["noise_pa"] = {block: _number(f"noise_pa.{block}", value) for block, value in noise.items()}
    if min(checked["noise_pa"].values()) < 0:
        raise ModelError("a block noise figure is negative")
    return checked


def load_figures(path):
    try:
        with open(path) as handle:
            figures = json.load(handle)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    return check_figures(figures)


# reference and dac

def set_resistance(sheet_ohm, end_ohm, rspread, length_um=SET_LENGTH_UM, width_um=SET_WIDTH_UM):
    """R_set = R_sheet * L * rspread / W + R_end"""
    return sheet_ohm * length_um * rspread / width_um + end_ohm


def reference_current(vref, r_set, ota_offset_mv=0.0):
    """I_R = (VREF + V_os,ota) / R_set"""
    return (vref + 1e-3 * ota_offset_mv) / r_set


def dac_current(i_r, gain, dac_copy_ratio=1.0):
    """I_dac = k_d (2/13) I_R g(code)"""
    return dac_copy_ratio * DAC_COPY * i_r * gain


def master_current(i_r, i_dac, master_copy_ratio=1.0):
    """I_master = k_m I_R + I_dac"""
    return master_copy_ratio * i_r + i_dac


def lsb_pct(gain):
    """LSB / I_R = (2/13) (g(127) - g(0)) / 127"""
    return 100 * DAC_COPY * (gain[-1] - gain[0]) / (CODES - 1)


def bit_weights(gain):
    """w_k = g(2^k) - g(0)"""
    return np.array([gain[1 << bit] - gain[0] for bit in range(BITS)])


def code_bits(codes):
    codes = np.asarray(codes)
    return (codes[..., None] >> np.arange(BITS)) & 1


# replica, fold and comparator

def replica_current(i_master, replica_ratio):
    """I_repl = k_rm(code) I_master"""
    return replica_ratio * i_master


def output_current(i_master, output_ratio):
    """I_out = k_om(code) I_master"""
    return output_ratio * i_master


def fold_current(i_replica, i_r, fold_ratio, half_fraction):
    """I_rext = a (I_repl - h I_R)"""
    return fold_ratio * (i_replica - half_fraction * i_r)


def rext_voltage(i_fold, rext):
    """V_rext = R_ext I_rext"""
    return rext * i_fold


def comparator_threshold(vref, offset_mv):
    """V_trip = VREF + V_os"""
    return vref + 1e-3 * offset_mv


def sar_search(v_rext, threshold):
    """keep bit while V_rext(trial) < V_trip, MSB first"""
    v_rext = np.atleast_2d(v_rext)
    rows = np.arange(v_rext.shape[0])
    threshold = np.broadcast_to(threshold, rows.shape)
    code = np.zeros(rows.shape, dtype=int)
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        keep = v_rext[rows, trial] < threshold
        code = np.where(keep, trial, code)
    return code


def error_pct(current, target):
    """e = 100 (I / I_target - 1)"""
    return 100 * (np.asarray(current) / target - 1)


def noise_rss(block_noise):
    """i_n = sqrt(sum i_block^2)"""
    return math.sqrt(sum(value**2 for value in block_noise.values()))


# nominal calibration

def target_current(figures):
    return figures["vref"] / figures["rext"]


def reference_at(figures, rspread, sheet_ohm=None):
    sheet_ohm = figures["sheet_ohm"] if sheet_ohm is None else sheet_ohm
    r_set = set_resistance(sheet_ohm, figures["end_ohm"], rspread)
    return reference_current(figures["vref"], r_set, figures["ota_offset_mv"])


def master_by_code(figures, i_r, gain=None):
    gain = figures["dac_gain"] if gain is None else gain
    i_dac = dac_current(i_r, gain, figures["dac_copy_ratio"])
    return master_current(i_r, i_dac, figures["master_copy_ratio"])


def calibrate(figures, rspread=None, sheet_ohm=None):
    rspread = figures["rspread"] if rspread is None else rspread
    i_r = reference_at(figures, rspread, sheet_ohm)
    master = master_by_code(figures, i_r)
    replica = replica_current(master, figures["replica_ratio"])
    v_rext = rext_voltage(fold_current(replica, i_r, figures["fold_ratio"], figures["half_fraction"]), figures["rext"])
    code = int(sar_search(v_rext, comparator_threshold(figures["vref"], figures["offset_mean_mv"]))[0])
    return {"code": code, "i_r": i_r, "i_out": output_current(master[code], figures["output_ratio"][code])}


def untrimmed_output(figures, code, rspread=None, sheet_ohm=None):
    rspread = figures["rspread"] if rspread is None else rspread
    master = master_by_code(figures, reference_at(figures, rspread, sheet_ohm))
    return output_current(master[code], figures["output_ratio"][code])


def spread_grid(points=451):
    return np.linspace(SPREAD_LOW, SPREAD_HIGH, points)


# the resistor spread is taken about the kit's typical sheet resistance at the corner's temperature

def error_before_trim(figures):
    """worst |e| over the spread at the code that the typical resistor needs"""
    sheet = figures["sheet_typical_ohm"]
    code = calibrate(figures, 1.0, sheet)["code"]
    target = target_current(figures)
    worst = max(abs(error_pct(untrimmed_output(figures, code, spread, sheet), target)) for spread in spread_grid())
    return float(worst), code


def error_after_trim(figures):
    """worst |e| of the nominal calibration over the spread"""
    sheet = figures["sheet_typical_ohm"]
    target = target_current(figures)
    return float(max(abs(error_pct(calibrate(figures, spread, sheet)["i_out"], target)) for spread in spread_grid()))


# mismatch

def monte_carlo(figures, draws=20000, seed=7):
    """calibrated error of every output, resistor spread uniform and mismatch gaussian"""
    if draws < 1:
        raise ModelError("monte carlo needs at least one draw")
    rng = np.random.default_rng(seed)
    gain = figures["dac_gain"]

    spread = rng.uniform(SPREAD_LOW, SPREAD_HIGH, draws)
    i_r = reference_at(figures, spread, figures["sheet_typical_ohm"])

    # bit k holds 2^k units, so its relative spread is sigma_unit / sqrt(2^k)
    unit_sigma = figures["dac_unit_sigma_pct"] / 100
    bit_error = rng.standard_normal((draws, BITS)) * unit_sigma / np.sqrt(2.0 ** np.arange(BITS))
    gain_draw = gain + (bit_error * bit_weights(gain)) @ code_bits(np.arange(CODES)).T
    master = master_by_code(figures, i_r[:, None], gain_draw)

    # replica and outputs each draw half of the ratio variance
    unit_ratio_sigma = figures["replica_sigma_pct"] / 100 / math.sqrt(2)
    replica_error = rng.standard_normal(draws) * unit_ratio_sigma
    output_error = rng.standard_normal((draws, OUTPUTS)) * unit_ratio_sigma

    fold = figures["fold_ratio"] * (1 + rng.standard_normal(draws) * figures["fold_sigma_pct"] / 100)
    offset = figures["offset_mean_mv"] + rng.standard_normal(draws) * figures["offset_sigma_mv"]

    replica = replica_current(master, figures["replica_ratio"]) * (1 + replica_error[:, None])
    v_rext = rext_voltage(fold_current(replica, i_r[:, None], fold[:, None], figures["half_fraction"]), figures["rext"])
    code = sar_search(v_rext, comparator_threshold(figures["vref"], offset))

    master_found = master[np.arange(draws), code]
    outputs = output_current(master_found, figures["output_ratio"][code])[:, None] * (1 + output_error)
    return error_pct(outputs, target_current(figures)), code


def yield_pct(errors, limit=ERROR_LIMIT_PCT):
    """share of calibrations with every output within the limit"""
    errors = np.atleast_2d(errors)
    return float(100 * np.mean(np.all(np.abs(errors) <= limit, axis=1)))


def error_3sigma_pct(errors):
    """|e| that 99.73% of all outputs stay within"""
    return float(np.percentile(np.abs(np.ravel(errors)), THREE_SIGMA_SHARE))


def summary(figures, draws=20000, seed=7):
    figures = check_figures(figures)
    nominal = calibrate(figures)
    errors, _ = monte_carlo(figures, draws, seed)
    before, untrimmed_code = error_before_trim(figures)
    return {
        "code_model": nominal["code"],
        "i_out_model_ua": 1e6 * nominal["i_out"],
        "i_r_model_ua": 1e6 * nominal["i_r"],
        "lsb_pct": lsb_pct(figures["dac_gain"]),
        "yield_pct": yield_pct(errors),
        "error_3sigma_pct": error_3sigma_pct(errors),
        "error_before_pct": before,
        "untrimmed_code": untrimmed_code,
        "error_after_pct": error_after_trim(figures),
        "noise_pa": noise_rss(figures["noise_pa"]),
    }
