# ------------------------------------------------------------------------------
# equations.py        access timing and read-failure equations
# ------------------------------------------------------------------------------
import math

import numpy as np
from scipy.special import log_ndtr

LN2 = math.log(2.0)


class ModelError(RuntimeError):
    """An input of the model is missing, garbled or out of range."""


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ModelError(f"{name} must be a positive number, not {value!r}")
    return float(value)


# ==== Gate delay ===============================================================
def input_capacitance(width_um, cin_per_um):
    """C_in = W * c_in, with W the gate width on one input."""
    return _positive("width", width_um) * _positive("input capacitance per um", cin_per_um)


def electrical_effort(c_out, c_in):
    """h = C_out / C_in"""
    return _positive("load", c_out) / _positive("input capacitance", c_in)


def stage_delay(tau, g, h, p):
    """d = tau * (g * h + p)"""
    return _positive("tau", tau) * (_positive("g", g) * _positive("h", h) + _positive("p", p))


def path_delay(stage_delays):
    """D = sum of d_i over the stages"""
    delays = [float(d) for d in stage_delays]
    if not delays:
        raise ModelError("a path needs at least one stage")
    for d in delays:
        _positive("stage delay", d)
    return sum(delays)


# ==== Wires ====================================================================
def ladder_elmore(resistances, capacitances, tap=None):
    """T_E(m) = sum_k C_k * sum_{j <= min(k, m)} R_j on an RC ladder.

    R_j feeds node j and C_k hangs on node k, from the driver end. The tap m
    defaults to the far end."""
    r = np.asarray(resistances, dtype=float)
    c = np.asarray(capacitances, dtype=float)
    if r.ndim != 1 or r.shape != c.shape or r.size == 0:
        raise ModelError("a ladder needs one capacitance for each resistance")
    if not (np.all(np.isfinite(r)) and np.all(np.isfinite(c))) or np.any(r < 0) or np.any(c < 0):
        raise ModelError("ladder values must be finite and not negative")
    m = r.size - 1 if tap is None else int(tap)
    if not 0 <= m < r.size:
        raise ModelError(f"tap {tap} is not on the ladder")
    shared = np.cumsum(r)[np.minimum(np.arange(r.size), m)]
    return float(np.sum(c * shared))


def wire_delay(elmore):
    """t_50 = ln 2 * T_E"""
    if not (math.isfinite(elmore) and elmore >= 0):
        raise ModelError(f"Elmore constant {elmore!r} is not a time")
    return LN2 * elmore


# ==== Bitline split ============================================================
def bitline_split(i_read, t_develop, c_bitline):
    """V_split = I_read * t / C_bl"""
    if not (math.isfinite(t_develop) and t_develop >= 0):
        raise ModelError(f"development time {t_develop!r} is not a time")
    return _positive("read current", i_read) * t_develop / _positive("bitline capacitance", c_bitline)


def split_sigma(split, i_read, i_read_sigma):
    """sigma_split = V_split * sigma_I / I_read"""
    if not (math.isfinite(i_read_sigma) and i_read_sigma >= 0):
        raise ModelError(f"current sigma {i_read_sigma!r} is not a spread")
    return split * i_read_sigma / _positive("read current", i_read)


# ==== Sense enable =============================================================
def sense_fires(t_high, t_high_min):
    """SAE fires when t_high >= t_high_min; an infinite t_high_min never fires"""
    if t_high_min == math.inf:
        return False
    return _positive("high time", t_high) >= _positive("minimum high time", t_high_min)


def minimum_high_time(t_clk_chain, t_clk_en_fall, t_decide):
    """t_high,min = t_CLK-chain - t_CLK-EN,fall + t_decide

    The sense-enable gate passes a pulse only while the delay chain and EN
    are both high, EN falls t_CLK-EN,fall after the falling CLK, and the pulse
    must last for the amplifier's decision. An input that never decides
    (t_decide infinite) gives an infinite high time."""
    t_chain = _positive("CLK to chain", t_clk_chain)
    t_en = _positive("CLK to EN falling", t_clk_en_fall)
    if t_en >= t_chain:
        raise ModelError("EN falls after the chain arrives for any high time")
    if t_decide == math.inf:
        return math.inf
    return t_chain - t_en + _positive("decision time", t_decide)


def decision_curve(levels, times):
    """The amplifier's decision time against its higher input, DLB at 0 V,
    checked: levels rising from above 0, times positive, infinite where it
    does not decide, and finite at the highest level."""
    v = [float(level) for level in levels]
    t = [float(time) for time in times]
    if len(v) < 2 or len(v) != len(t):
        raise ModelError("a decision curve needs at least two levels, each with its time")
    if not all(math.isfinite(x) for x in v) or v[0] <= 0 or any(b <= a for a, b in zip(v, v[1:])):
        raise ModelError("decision levels must be finite and rise from above 0")
    if any(math.isnan(x) or x <= 0 for x in t):
        raise ModelError("decision times must be positive")
    if not math.isfinite(t[-1]):
        raise ModelError("the amplifier does not decide at its highest input")
    return tuple(v), tuple(t)


def decision_time(v_high, curve):
    """t_decide(V_hi), linear between the characterised levels: infinite
    below the lowest or next to a level that does not decide, the highest
    level's time above it"""
    levels, times = curve
    if not math.isfinite(v_high):
        raise ModelError(f"higher input {v_high!r} is not a level")
    if v_high >= levels[-1]:
        return times[-1]
    if v_high < levels[0]:
        return math.inf
    upper = next(i for i, level in enumerate(levels) if level > v_high)
    lower = upper - 1
    if not (math.isfinite(times[lower]) and math.isfinite(times[upper])):
        return math.inf
    share = (v_high - levels[lower]) / (levels[upper] - levels[lower])
    return times[lower] + share * (times[upper] - times[lower])


# ==== Restore ==================================================================
def restore_window(t_low, t_clk_pre_on, t_clk_pre_off):
    """t_pre = t_low - t_CLK-PRE,on + t_CLK-PRE,off"""
    return _positive("low time", t_low) - _positive("CLK to precharge on", t_clk_pre_on) \
        + _positive("CLK to precharge off", t_clk_pre_off)


def restore_curve(windows, levels, v_full):
    """The restore deck's DL levels against precharge window, checked: windows
    rising from above 0, levels finite and between 0 and 1.1 V_DD, and the
    last two levels within 1% of V_DD of each other, so that the line has
    settled by the longest window."""
    t = [float(w) for w in windows]
    v = [float(level) for level in levels]
    if len(t) < 2 or len(t) != len(v):
        raise ModelError("a restore curve needs at least two windows, each with its level")
    if not all(math.isfinite(x) for x in t + v):
        raise ModelError("restore curve values must be finite")
    if t[0] <= 0 or any(b <= a for a, b in zip(t, t[1:])):
        raise ModelError("restore windows must rise from above 0")
    full = _positive("full swing", v_full)
    if any(not 0 <= level <= 1.1 * full for level in v):
        raise ModelError(f"a restored level is outside 0 to {1.1 * full:.3g} V")
    if abs(v[-1] - v[-2]) > 0.01 * full:
        raise ModelError("the line has not settled by the longest restore window")
    return tuple(t), tuple(v)


def restored_level(t_pre, curve):
    """V_hi(t_pre), linear between the characterised windows: 0 below the
    first, whose restore is not credited, and the last level beyond the last"""
    windows, levels = curve
    if not math.isfinite(t_pre):
        raise ModelError(f"restore window {t_pre!r} is not a time")
    if t_pre < windows[0]:
        return 0.0
    return float(np.interp(t_pre, windows, levels))


def residual(v_high, curve):
    """V_res = V_hi,full - V_hi, with V_hi,full the level of the longest
    window; not below 0"""
    return max(curve[1][-1] - v_high, 0.0)


# ==== Read failure =============================================================
def combined_sigma(*sigmas):
    """sigma = sqrt(sum sigma_i^2)"""
    values = [float(s) for s in sigmas]
    if not values or any(not math.isfinite(s) or s < 0 for s in values):
        raise ModelError("every sigma must be finite and not negative")
    total = math.sqrt(sum(s * s for s in values))
    if total == 0:
        raise ModelError("the combined sigma is zero")
    return total


def sense_margin(split, v_residual, offset_mean):
    """V_m = V_split - V_res - |mu_offset|, the worse of the two data values"""
    return split - v_residual - abs(offset_mean)


def log10_fail(split, sigma):
    """log10 P_fail = log10 Phi(-V_split / sigma)"""
    if not math.isfinite(split):
        raise ModelError(f"split {split!r} is not finite")
    return float(log_ndtr(-split / _positive("sigma", sigma))) / math.log(10.0)


# ==== Inputs in a short low phase ==============================================
def gate_settles(t_low, t_ce_g):
    """t_low >= t_CE-G: a change of CE made at the falling edge reaches the
    gate of EN within the low phase"""
    return _positive("low time", t_low) >= _positive("CE to G", t_ce_g)


def address_settles(t_low, t_clk_a_fall, t_clk_en_rise, d_pnand):
    """t_low + t_CLK-EN,rise + d_pnand >= t_CLK-A,fall: the old address lets go
    of its predecoder before EN has pulled that NAND3 through"""
    return (_positive("low time", t_low) + _positive("CLK to EN rising", t_clk_en_rise)
            + _positive("predecoder NAND3 delay", d_pnand)) >= _positive("CLK to address falling", t_clk_a_fall)


# ==== Failure against cycle time ===============================================
def log10_fail_at(t_high, t_high_min, margin, sigma):
    """log10 P_fail = 0 where SAE does not last for the decision on the
    restored input (t_high < t_high,min(V_hi)), else log10 Phi(-V_m / sigma)"""
    if not sense_fires(t_high, t_high_min):
        return 0.0
    return log10_fail(margin, sigma)


def minimum_cycle(passes, low, high, steps=20):
    """Shortest cycle that passes, by bisection between low and high; None
    where high fails, low where low passes"""
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise ModelError(f"no cycle range from {low!r} to {high!r}")
    if not passes(high):
        return None
    if passes(low):
        return low
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def sample_sigma(samples):
    """s = sqrt(sum (x - mean)^2 / (n - 1))"""
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or x.size < 2 or not np.all(np.isfinite(x)):
        raise ModelError("a spread needs at least two finite samples")
    return float(np.std(x, ddof=1))


def worst(values):
    """the largest of unequal candidates, with its index"""
    items = [float(v) for v in values]
    if not items or any(not math.isfinite(v) for v in items):
        raise ModelError("no finite candidates to pick from")
    index = int(np.argmax(items))
    return items[index], index
