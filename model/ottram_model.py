# ----------------------------------------------------------------------------
# ottram_model.py  read access and bit-failure model of Ottram
# ----------------------------------------------------------------------------
"""Read access time and margins in sigma of the macro against supply.

    t_access = t_clk_to_wl + t_bl + t_sense + t_out
    t_bl     = C_BL * dV_trip / I_read,    dV_trip = V_pre - V_trip
    z        = mean / sigma                 of each margin over mismatch

t_bl is the model's only equation. t_clk_to_wl (84 to 85% of the access),
t_sense and t_out are delays measured in transistor transients of the
sequencer, decoder and sense at the same corner and supply, and enter the
sum as they are. I_read is the cell's read-port current, with the drop on
its VVSS, averaged over the bitline's swing so that C_BL * dV_trip / I_read
is the exact discharge time of a constant capacitance.

A margin's failure probability is quoted as its distance from zero in
sigma with its sample count. The samples resolve a tail down to about one
in count + 1; beyond that a probability is only given as the bound that the
count of failing samples allows. Times are in seconds, currents in amperes.
"""

import numpy as np
from scipy.integrate import trapezoid
from scipy.stats import beta, norm


class ModelError(ValueError):
    pass


def _finite(name, value):
    array = np.asarray(value, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} is missing or not a finite number")
    return array


def _positive(name, value):
    array = _finite(name, value)
    if np.any(array <= 0):
        raise ModelError(f"{name} must be positive, got {value}")
    return array


# ============================================================================
# read access
# ============================================================================

def trip_point(v_in, v_out, level):
    """Input voltage where a falling transfer curve crosses level."""
    v_in = _finite("input sweep", v_in)
    v_out = _finite("output sweep", v_out)
    if v_in.shape != v_out.shape or v_in.size < 2:
        raise ModelError("transfer curve needs matching input and output of two points or more")
    below = np.nonzero(v_out < level)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError(f"transfer curve never falls through {level:.4g} V")
    k = below[0]
    share = (v_out[k - 1] - level) / (v_out[k - 1] - v_out[k])
    return float(v_in[k - 1] + share * (v_in[k] - v_in[k - 1]))


def read_current(v_bl, i_bl, v_trip, v_pre):
    """Read current averaged over the swing from v_pre down to v_trip:
    dV_trip divided by the integral of dV/I, so that C * dV_trip / I_read is
    the discharge time."""
    v_bl = _finite("bitline sweep", v_bl)
    i_bl = _finite("read current sweep", i_bl)
    if v_bl.shape != i_bl.shape or v_bl.size < 2:
        raise ModelError("read current needs matching voltage and current sweeps")
    if not v_pre > v_trip:
        raise ModelError(f"precharge level {v_pre:.4g} V is not above the trip point {v_trip:.4g} V")
    if v_trip < v_bl.min() or v_pre > v_bl.max() + 1e-9:
        raise ModelError("the bitline sweep does not cover the swing")
    grid = np.linspace(v_trip, v_pre, 201)
    current = np.interp(grid, v_bl, i_bl)
    if np.any(current <= 0):
        raise ModelError("the read current is not positive over the swing")
    return float((v_pre - v_trip) / trapezoid(1.0 / current, grid))


def bitline_time(c_bl, v_pre, v_trip, i_read):
    """t_bl = C_BL * (V_pre - V_trip) / I_read."""
    c_bl = _positive("C_BL", c_bl)
    i_read = _positive("I_read", i_read)
    swing = _positive("dV_trip", np.asarray(v_pre, dtype=float) - np.asarray(v_trip, dtype=float))
    return c_bl * swing / i_read


def access_time(t_clk_to_wl, t_bl, t_sense, t_out):
    """Clock edge to valid data out."""
    for name, value in (("t_clk_to_wl", t_clk_to_wl), ("t_bl", t_bl),
                        ("t_sense", t_sense), ("t_out", t_out)):
        _positive(name, value)
    return np.asarray(t_clk_to_wl) + np.asarray(t_bl) + np.asarray(t_sense) + np.asarray(t_out)


def measured_share_pct(t_clk_to_wl, t_bl, t_sense, t_out):
    """Share of the access that is t_clk_to_wl, in percent, and share that
    is the bitline equation."""
    total = float(access_time(t_clk_to_wl, t_bl, t_sense, t_out))
    return 100.0 * float(t_clk_to_wl) / total, 100.0 * float(t_bl) / total


def error_pct(model, transistor):
    """|model - transistor| / transistor, in percent."""
    transistor = float(_positive("transistor figure", transistor))
    model = float(_finite("model figure", model))
    return abs(model - transistor) / transistor * 100.0


# ============================================================================
# margins and failure probability
# ============================================================================

def read_margins(t_sae_close, t_clk_to_wl, t_bl, t_skew):
    """Read of 0: time from the skewed inverter's output at 50% to the close
    of SAE, one value a mismatch sample of t_bl."""
    t_bl = _positive("t_bl samples", t_bl)
    return float(_finite("t_sae_close", t_sae_close)) - (
        float(_positive("t_clk_to_wl", t_clk_to_wl)) + t_bl + float(_positive("t_skew", t_skew)))


def margin_sigma(margins, extra_sigma=0.0):
    """Distance of the margins' mean from zero in units of their sample
    sigma; extra_sigma adds an independent spread such as noise."""
    margins = _finite("margins", margins)
    if margins.ndim != 1 or margins.size < 3:
        raise ModelError("a margin in sigma needs three samples or more")
    sigma = np.sqrt(np.var(margins, ddof=1) + float(extra_sigma) ** 2)
    if not sigma > 0:
        raise ModelError("the margins have no spread")
    return float(margins.mean() / sigma)


def sampled_sigma(count):
    """Sigma reached by the most extreme of count samples: the tail of
    probability 1 / (count + 1)."""
    if int(count) != count or count < 1:
        raise ModelError(f"a sample count must be a positive integer, got {count}")
    return float(norm.ppf(count / (count + 1.0)))


def failure_bound(failures, count, confidence=0.95):
    """Upper bound on a failure probability from failures in count samples
    (Clopper-Pearson); 1 - (1 - confidence)^(1/count) for none."""
    if int(count) != count or count < 1 or int(failures) != failures or not 0 <= failures <= count:
        raise ModelError(f"{failures} failures in {count} samples is no count")
    if not 0 < confidence < 1:
        raise ModelError(f"confidence {confidence} is not between 0 and 1")
    if failures == count:
        return 1.0
    return float(beta.ppf(confidence, failures + 1, count - failures))


def noise_sigma_time(v_noise, slope):
    """Timing spread of a trip crossing from an input-referred noise voltage
    and the bitline's slope there."""
    return float(_finite("noise", v_noise)) / float(_positive("bitline slope", abs(slope)))


# ============================================================================
# write windows
# ============================================================================

# Taps of the delay chain at which each window opens and closes, after the
# sequencer's window table; a read shows SAE from tap 3 to tap 7.
WRITE_TAPS = {"wena": (1, 4), "wenb": (6, 9), "wl": (1, 10)}
SAE_TAPS = (3, 7)


def write_windows(sae_open, sae_close):
    """Write windows from the tap period that the read's SAE window shows:
    tap = (t_sae_close - t_sae_open) / 4, each edge at its own tap."""
    sae_open = float(_finite("SAE open", sae_open))
    sae_close = float(_finite("SAE close", sae_close))
    tap = (sae_close - sae_open) / (SAE_TAPS[1] - SAE_TAPS[0])
    if not tap > 0:
        raise ModelError("SAE closes before it opens")
    zero = sae_open - SAE_TAPS[0] * tap
    return {key: (zero + first * tap, zero + last * tap) for key, (first, last) in WRITE_TAPS.items()}
