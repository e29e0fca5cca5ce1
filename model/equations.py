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


def sense_fires(t_high, t_high_min):
    """SAE fires when t_high >= t_high_min"""
    return _positive("high time", t_high) >= _positive("minimum high time", t_high_min)


def minimum_high_time(t_clk_chain, t_clk_en_fall, t_decide):
    """t_high,min = t_CLK-chain - t_CLK-EN,fall + t_decide

    The sense-enable gate passes a pulse only while the delay chain and EN
    are both high, EN falls t_CLK-EN,fall after the falling CLK, and the pulse
    must last for the amplifier's decision."""
    t_chain = _positive("CLK to chain", t_clk_chain)
    t_en = _positive("CLK to EN falling", t_clk_en_fall)
    if t_en >= t_chain:
        raise ModelError("EN falls after the chain arrives for any high time")
    return t_chain - t_en + _positive("decision time", t_decide)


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


def restore_window(t_low, t_clk_pre_on, t_clk_pre_off):
    """t_pre = t_low - t_CLK-PRE,on + t_CLK-PRE,off"""
    return _positive("low time", t_low) - _positive("CLK to precharge on", t_clk_pre_on) \
        + _positive("CLK to precharge off", t_clk_pre_off)


def residual(v_drop, t_pre, tau_pre):
    """V_res = V_drop * exp(-t_pre / tau_pre), or V_drop when t_pre <= 0"""
    if not (math.isfinite(v_drop) and v_drop >= 0):
        raise ModelError(f"bitline drop {v_drop!r} is not a swing")
    if t_pre <= 0:
        return float(v_drop)
    return v_drop * math.exp(-t_pre / _positive("restore time constant", tau_pre))


def sense_margin(split, v_residual, offset_mean):
    """V_m = V_split - V_res - |mu_offset|, the worse of the two data values"""
    return split - v_residual - abs(offset_mean)


def log10_fail(split, sigma):
    """log10 P_fail = log10 Phi(-V_split / sigma)"""
    if not math.isfinite(split):
        raise ModelError(f"split {split!r} is not finite")
    return float(log_ndtr(-split / _positive("sigma", sigma))) / math.log(10.0)


def gate_settles(t_low, t_clk_gate):
    """t_low >= t_CLK-G: a change of CE reaches the gate of EN within the low phase"""
    return _positive("low time", t_low) >= _positive("CLK to G", t_clk_gate)


def higher_input(v_full, v_residual):
    """V_hi = V_DD - V_res, the line that the read must leave high"""
    return _positive("full swing", v_full) - v_residual


def log10_fail_at(t_high, t_high_min, v_high, v_floor, margin, sigma):
    """log10 P_fail = 0 where SAE does not fire (t_high < t_high,min) or the
    higher input is below the pair's floor (V_hi < V_floor), else
    log10 Phi(-V_m / sigma)"""
    if not sense_fires(t_high, t_high_min) or v_high < v_floor:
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
