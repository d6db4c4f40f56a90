import json
import math

import numpy as np

CODES = 128
BITS = 7
OUTPUTS = 4

ERROR_LIMIT_PCT = 3.0
SPREAD_LOW = 0.8
SPREAD_HIGH = 1.25
THREE_SIGMA_SHARE = 99.73

# the code is frozen where the part was calibrated and read at each of these temperatures. Room
# temperature is among them, since the composite set resistor's curvature puts its value there
# outside the values at both ends.
TEMPERATURES = {"cold": -40.0, "room": 27.0, "hot": 85.0}
TEMP_COLD = TEMPERATURES["cold"]
TEMP_HOT = TEMPERATURES["hot"]

SCALARS = (
    "vref",
    "rext",
    "rspread",
    "r_set_ohm",
    "r_set_typical_ohm",
    "ota_offset_mv",
    "master_copy_ratio",
    "dac_copy",
    "dac_copy_ratio",
    "fold_ratio",
    "half_fraction",
    "offset_mean_mv",
    "offset_sigma_mv",
    "decision_noise_mv",
    "replica_sigma_pct",
    "fold_sigma_pct",
    "dac_unit_sigma_pct",
    "temp_cal",
    "r_ppd_cal_ohm",
    "r_ppd_cold_ohm",
    "r_ppd_room_ohm",
    "r_ppd_hot_ohm",
    "r_high_cal_ohm",
    "r_high_cold_ohm",
    "r_high_room_ohm",
    "r_high_hot_ohm",
    "rppd_sheet_sigma_pct",
    "rhigh_sheet_sigma_pct",
    "hold_code0_cal_a",
    "hold_code0_cold_a",
    "hold_code0_room_a",
    "hold_code0_hot_a",
    "hold_code127_cal_a",
    "hold_code127_cold_a",
    "hold_code127_room_a",
    "hold_code127_hot_a",
)
SPREADS = ("offset_sigma_mv", "replica_sigma_pct", "fold_sigma_pct", "dac_unit_sigma_pct")
POSITIVE = ("vref", "rext", "rspread", "r_set_ohm", "r_set_typical_ohm", "master_copy_ratio", "dac_copy",
            "dac_copy_ratio", "fold_ratio", "half_fraction", "r_ppd_cal_ohm", "r_ppd_cold_ohm", "r_ppd_room_ohm",
            "r_ppd_hot_ohm", "rppd_sheet_sigma_pct", "hold_code0_cal_a", "hold_code0_cold_a", "hold_code0_room_a",
            "hold_code0_hot_a", "hold_code127_cal_a", "hold_code127_cold_a", "hold_code127_room_a",
            "hold_code127_hot_a")
NOT_NEGATIVE = ("decision_noise_mv", "r_high_cal_ohm", "r_high_cold_ohm", "r_high_room_ohm", "r_high_hot_ohm",
                "rhigh_sheet_sigma_pct")
# per code: the dac's gain, and the replica and an output against the master, since the master and
# an output carry their currents through different paths
TABLES = ("dac_gain", "replica_ratio", "output_ratio")
POSITIVE_TABLES = ("replica_ratio", "output_ratio")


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
    for name in NOT_NEGATIVE:
        if checked[name] < 0:
            raise ModelError(f"block figure {name} must not be negative, got {checked[name]}")
    for name in SPREADS:
        if checked[name] <= 0:
            raise ModelError(f"spread {name} is {checked[name]}: a mismatch bench that draws nothing")
    if not TEMP_COLD <= checked["temp_cal"] <= TEMP_HOT:
        raise ModelError(f"calibration temperature {checked['temp_cal']} lies outside the range")

    for name in TABLES:
        table = figures.get(name)
        if not isinstance(table, (list, tuple, np.ndarray)) or len(table) != CODES:
            raise ModelError(f"block figure {name} must hold {CODES} codes")
        checked[name] = np.array([_number(f"{name}[{code}]", value) for code, value in enumerate(table)])
    for name in POSITIVE_TABLES:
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

def set_resistance(r_typical_ohm, rspread):
    """R_set = rspread R_set,typ"""
    return r_typical_ohm * rspread


def reference_current(vref, r_set, ota_offset_mv=0.0):
    """I_R = (VREF + V_os,ota) / R_set"""
    return (vref + 1e-3 * ota_offset_mv) / r_set


def dac_current(i_r, gain, dac_copy, dac_copy_ratio=1.0):
    """I_dac = k_d c I_R g(code), c the designed copy (2/13)"""
    return dac_copy_ratio * dac_copy * i_r * gain


def master_current(i_r, i_dac, master_copy_ratio=1.0):
    """I_master = k_m I_R + I_dac"""
    return master_copy_ratio * i_r + i_dac


def lsb_pct(gain, dac_copy):
    """LSB / I_R = c (g(127) - g(0)) / 127"""
    return 100 * dac_copy * (gain[-1] - gain[0]) / (CODES - 1)


def bit_weights(gain):
    """w_k = g(2^k) - g(0)"""
    return np.array([gain[1 << bit] - gain[0] for bit in range(BITS)])


def code_bits(codes):
    codes = np.asarray(codes)
    return (codes[..., None] >> np.arange(BITS)) & 1


# replica, fold and comparator

def replica_current(i_master, replica_ratio):
    """I_repl(c) = k_rm(c) I_master(c)"""
    return replica_ratio * i_master


def output_current(i_master, output_ratio):
    """I_out(c) = k_om(c) I_master(c), the master read during the search and the output after DONE"""
    return output_ratio * i_master


def fold_current(i_replica, i_r, fold_ratio, half_fraction):
    """I_rext = a (I_repl - h I_R)"""
    return fold_ratio * (i_replica - half_fraction * i_r)


def rext_voltage(i_fold, rext):
    """V_rext = R_ext I_rext"""
    return rext * i_fold


def comparator_threshold(vref, offset_mv):
    """V_trip = VREF + V_os"""
    return vref + 1e-3 * np.asarray(offset_mv)


def sar_search(v_rext, threshold):
    """keep bit while V_rext(trial) < V_trip, MSB first; a threshold a row, or one a row and decision"""
    v_rext = np.atleast_2d(v_rext)
    rows = np.arange(v_rext.shape[0])
    threshold = np.asarray(threshold, dtype=float)
    if threshold.ndim < 2:
        threshold = np.repeat(np.broadcast_to(threshold, rows.shape)[:, None], BITS, axis=1)
    code = np.zeros(rows.shape, dtype=int)
    for decision, bit in enumerate(reversed(range(BITS))):
        trial = code | (1 << bit)
        keep = v_rext[rows, trial] < threshold[:, decision]
        code = np.where(keep, trial, code)
    return code


def error_pct(current, target):
    """e = 100 (I / I_target - 1)"""
    return 100 * (np.asarray(current) / target - 1)


def noise_rss(block_noise):
    """i_n = sqrt(sum i_block^2)"""
    return math.sqrt(sum(value**2 for value in block_noise.values()))


# temperature drift with the code frozen

def read_ends(figures):
    """the temperatures read besides the calibration temperature itself"""
    return [end for end, temp in TEMPERATURES.items() if temp != figures["temp_cal"]]


def set_resistance_at(figures, end, relative_high=1.0):
    """R_set(T) = R_ppd(T) + x_h R_high(T), x_h the rhigh sheet against the rppd sheet"""
    return figures[f"r_ppd_{end}_ohm"] + relative_high * figures[f"r_high_{end}_ohm"]


def resistor_drift(figures, end, relative_high=1.0):
    """R_set(T_cal) / R_set(T_read)"""
    return set_resistance_at(figures, "cal", relative_high) / set_resistance_at(figures, end, relative_high)


def held_output(figures, end, code):
    """I_out(c, T) = I_0(T) + (I_127(T) - I_0(T)) c / 127, the dac linear in code"""
    low = figures[f"hold_code0_{end}_a"]
    high = figures[f"hold_code127_{end}_a"]
    return low + (high - low) * np.asarray(code) / (CODES - 1)


def circuit_drift(figures, end, code):
    """the circuit's own share of the output's drift: the set resistor's drift divided out"""
    return held_output(figures, end, code) / held_output(figures, "cal", code) / resistor_drift(figures, end)


def drift_factor(figures, end, code, relative_high=1.0):
    """I(T_read) / I(T_cal) = C(c, T) R_set(T_cal) / R_set(T_read)"""
    return circuit_drift(figures, end, code) * resistor_drift(figures, end, relative_high)


def relative_sheet_sigma(figures):
    """the kit draws the two sheets independently, so their ratio spreads by both"""
    return math.hypot(figures["rppd_sheet_sigma_pct"], figures["rhigh_sheet_sigma_pct"]) / 100


# nominal calibration

def target_current(figures):
    return figures["vref"] / figures["rext"]


def reference_at(figures, rspread=None, typical=False):
    if rspread is None and not typical:
        r_set = figures["r_set_ohm"]
    else:
        r_set = set_resistance(figures["r_set_typical_ohm"], figures["rspread"] if rspread is None else rspread)
    return reference_current(figures["vref"], r_set, figures["ota_offset_mv"])


def master_by_code(figures, i_r, gain=None):
    gain = figures["dac_gain"] if gain is None else gain
    i_dac = dac_current(i_r, gain, figures["dac_copy"], figures["dac_copy_ratio"])
    return master_current(i_r, i_dac, figures["master_copy_ratio"])


def calibrate(figures, rspread=None, typical=False):
    i_r = reference_at(figures, rspread, typical)
    master = master_by_code(figures, i_r)
    replica = replica_current(master, figures["replica_ratio"])
    v_rext = rext_voltage(fold_current(replica, i_r, figures["fold_ratio"], figures["half_fraction"]), figures["rext"])
    code = int(sar_search(v_rext, comparator_threshold(figures["vref"], figures["offset_mean_mv"]))[0])
    return {"code": code, "i_r": i_r, "i_out": output_current(master[code], figures["output_ratio"][code])}


def untrimmed_output(figures, code, rspread=None, typical=False):
    master = master_by_code(figures, reference_at(figures, rspread, typical))
    return output_current(master[code], figures["output_ratio"][code])


def spread_grid(points=451):
    return np.linspace(SPREAD_LOW, SPREAD_HIGH, points)


# the resistor spread is taken about the kit's typical sheets at the corner's temperature

def error_before_trim(figures):
    """worst |e| over the spread at the code that the typical resistor needs"""
    code = calibrate(figures, 1.0, typical=True)["code"]
    target = target_current(figures)
    worst = max(abs(error_pct(untrimmed_output(figures, code, spread, typical=True), target))
                for spread in spread_grid())
    return float(worst), code


def error_after_trim(figures):
    """worst |e| of the nominal calibration over the spread"""
    target = target_current(figures)
    return float(max(abs(error_pct(calibrate(figures, spread, typical=True)["i_out"], target))
                     for spread in spread_grid()))


# mismatch, decision noise and temperature

def monte_carlo(figures, draws=20000, seed=7):
    """calibrated error of every output, read where it was calibrated and at the other temperatures:
    resistor spread uniform, mismatch, decision noise and the relative sheet of rhigh gaussian"""
    if draws < 1:
        raise ModelError("monte carlo needs at least one draw")
    rng = np.random.default_rng(seed)
    gain = figures["dac_gain"]

    spread = rng.uniform(SPREAD_LOW, SPREAD_HIGH, draws)
    i_r = reference_at(figures, spread, typical=True)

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
    noise = rng.standard_normal((draws, BITS)) * figures["decision_noise_mv"]
    relative_high = 1 + rng.standard_normal(draws) * relative_sheet_sigma(figures)

    replica = replica_current(master, figures["replica_ratio"]) * (1 + replica_error[:, None])
    v_rext = rext_voltage(fold_current(replica, i_r[:, None], fold[:, None], figures["half_fraction"]), figures["rext"])
    code = sar_search(v_rext, comparator_threshold(figures["vref"], offset[:, None] + noise))

    master_found = master[np.arange(draws), code]
    outputs = output_current(master_found, figures["output_ratio"][code])[:, None] * (1 + output_error)
    reads = [outputs] + [outputs * drift_factor(figures, end, code, relative_high)[:, None] for end in read_ends(figures)]
    return error_pct(np.stack(reads, axis=2), target_current(figures)), code


def yield_pct(errors, limit=ERROR_LIMIT_PCT):
    """share of parts with every output within the limit at every temperature read"""
    errors = np.asarray(errors)
    errors = errors.reshape(errors.shape[0], -1) if errors.ndim > 1 else np.atleast_2d(errors)
    return float(100 * np.mean(np.all(np.abs(errors) <= limit, axis=1)))


def error_3sigma_pct(errors):
    """|e| that 99.73% of all outputs stay within"""
    return float(np.percentile(np.abs(np.ravel(errors)), THREE_SIGMA_SHARE))


def summary(figures, draws=20000, seed=7):
    figures = check_figures(figures)
    nominal = calibrate(figures)
    errors, _ = monte_carlo(figures, draws, seed)
    before, untrimmed_code = error_before_trim(figures)
    drift = {}
    for end in TEMPERATURES:
        drift[f"drift_{end}_pct"] = 100 * (float(drift_factor(figures, end, nominal["code"])) - 1)
        drift[f"circuit_drift_{end}_pct"] = 100 * (float(circuit_drift(figures, end, nominal["code"])) - 1)
    return {
        "code_model": nominal["code"],
        "i_out_model_ua": 1e6 * nominal["i_out"],
        "i_r_model_ua": 1e6 * nominal["i_r"],
        "lsb_pct": lsb_pct(figures["dac_gain"], figures["dac_copy"]),
        "yield_pct": yield_pct(errors),
        "error_3sigma_pct": error_3sigma_pct(errors),
        "error_3sigma_calibration_pct": error_3sigma_pct(errors[:, :, 0]),
        **drift,
        "error_before_pct": before,
        "untrimmed_code": untrimmed_code,
        "error_after_pct": error_after_trim(figures),
        "noise_pa": noise_rss(figures["noise_pa"]),
    }
