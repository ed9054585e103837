# ==========================================================================
# nunas_model.py  access time, retention current and margin spread
# ==========================================================================

import math

import numpy as np


class ModelError(Exception):
    pass


def finite(name, *values):
    for value in values:
        if value is None or not np.all(np.isfinite(value)):
            raise ModelError(f"{name} is missing or not a number")


# --------------------------------------------------------------------------
# Access time
# --------------------------------------------------------------------------
# t_access = t_wordline + t_bitline + t_enable + t_sense + t_output
#
# The sense amplifiers fire when the replica bitline (its cells on C_replica)
# falls to the detector's trip, so the bitline stage is the time that the
# replica takes, from its wordline to the trip:
#
#   t_bitline = (C_replica / cells) * integral from V_trip to VDD of dV / I_read(V)
#
# The real bitline and data line (C_bitline) fall meanwhile, from the real
# wordline to sense enable, by the split dV that solves
#
#   t_sense_enable - t_wordline = C_bitline * integral from VDD - dV to VDD of dV / I_read(V)

def fall_time(capacitance, cells, bitline_v, read_a, start_v, end_v):
    """Time for cells to discharge a capacitance from start_v to end_v, in seconds."""
    finite("bitline fall", capacitance, start_v, end_v, bitline_v, read_a)
    bitline_v = np.asarray(bitline_v, dtype=float)
    read_a = np.asarray(read_a, dtype=float)
    if capacitance <= 0 or cells < 1:
        raise ModelError("capacitance and cell count must be positive")
    if np.any(np.diff(bitline_v) <= 0):
        raise ModelError("bitline voltages must rise")
    if not bitline_v[0] <= end_v < start_v <= bitline_v[-1] * (1 + 1e-6):
        raise ModelError(f"the read current does not span {end_v:.3f} to {start_v:.3f} V")
    grid = np.linspace(end_v, start_v, 401)
    current = np.interp(grid, bitline_v, read_a)
    inside = (bitline_v >= end_v) & (bitline_v <= start_v)
    if np.any(current <= 0) or np.any(read_a[inside] <= 0):
        raise ModelError("the read current must be positive over the swing")
    inverse = 1.0 / current
    integral = float(np.sum(0.5 * (inverse[1:] + inverse[:-1]) * np.diff(grid)))
    return capacitance / cells * integral


def bitline_time(c_replica, cells, v_trip, vdd, bitline_v, read_a):
    """Time for the replica bitline to fall from VDD to the trip, in seconds."""
    finite("replica bitline", v_trip, vdd)
    if not 0 < v_trip < vdd:
        raise ModelError(f"detector trip {v_trip:.3f} V lies outside 0 to {vdd:.3f} V")
    return fall_time(c_replica, cells, bitline_v, read_a, vdd, v_trip)


def bitline_split(c_bitline, bitline_v, read_a, vdd, duration_s):
    """Split of the bitline and data line after one cell pulls for a duration.

    Solves duration = C * integral from V to VDD of dV / I_read for V by
    bisection, and returns VDD - V in volts.
    """
    finite("bitline split", duration_s)
    if duration_s < 0:
        raise ModelError("the cell pulls for a negative time")
    bitline_v = np.asarray(bitline_v, dtype=float)
    low = float(bitline_v[np.argmax(np.asarray(read_a) > 0)])
    if fall_time(c_bitline, 1, bitline_v, read_a, vdd, low) < duration_s:
        return vdd - low
    below, above = low, vdd
    for _ in range(60):
        middle = 0.5 * (below + above)
        if middle >= vdd or fall_time(c_bitline, 1, bitline_v, read_a, vdd, middle) > duration_s:
            below = middle
        else:
            above = middle
    return vdd - 0.5 * (below + above)


def access_time(stages):
    """Sum of the stage times (seconds), in the order of the read."""
    names = ("wordline", "bitline", "enable", "sense", "output")
    missing = [name for name in names if name not in stages]
    if missing:
        raise ModelError(f"no stage {missing[0]}")
    for name in names:
        finite(f"stage {name}", stages[name])
        if stages[name] <= 0:
            raise ModelError(f"stage {name} is not positive")
    return sum(stages[name] for name in names)


def slowest(delays):
    """Largest of the output delays, e.g. Q rising and Q falling."""
    if len(delays) == 0:
        raise ModelError("no output delay")
    finite("output delay", *delays)
    return max(delays)


def error_pct(model, reference):
    finite("access time", model, reference)
    if reference <= 0:
        raise ModelError("the reference access time is not positive")
    return 100.0 * abs(model - reference) / reference


# --------------------------------------------------------------------------
# Retention current
# --------------------------------------------------------------------------
# The idle rail settles where the header delivers what the column leaks,
#
#   I_header(VDD - V) = I_column(V)
#
# and the array draws from VDD, for its 16 columns,
#
#   I_retention = 16 * (I_header,vdd(V) + I_column,vdd(V) + I_column,dataline(V))
#
# against the same sum with every rail at VDD.

def rail_voltage(volts, header_a, column_a):
    """The rail at which the header's current meets the column's leakage.

    header_a falls and column_a rises with the rail, so their difference
    changes sign once, from positive to negative.
    """
    volts = np.asarray(volts, dtype=float)
    gap = np.asarray(header_a, dtype=float) - np.asarray(column_a, dtype=float)
    finite("rail sweep", volts, gap)
    if volts.size < 2 or volts.size != gap.size:
        raise ModelError("the rail sweep needs two points or more of each current")
    if np.any(np.diff(volts) <= 0):
        raise ModelError("rail voltages must rise")
    crossings = np.nonzero((gap[:-1] > 0) & (gap[1:] <= 0))[0]
    if crossings.size != 1:
        raise ModelError(f"header and column currents cross {crossings.size} times, not once")
    k = crossings[0]
    share = gap[k] / (gap[k] - gap[k + 1])
    return float(volts[k] + share * (volts[k + 1] - volts[k]))


def at_rail(volts, current, rail):
    """A swept current at one rail voltage, interpolated on its logarithm."""
    volts = np.asarray(volts, dtype=float)
    current = np.asarray(current, dtype=float)
    finite("swept current", volts, current, rail)
    if rail < volts[0] or rail > volts[-1]:
        raise ModelError(f"rail {rail:.3f} V lies outside the sweep")
    if np.all(current > 0):
        return float(np.exp(np.interp(rail, volts, np.log(current))))
    return float(np.interp(rail, volts, current))


def retention_share(columns, retention_paths, full_paths):
    """(retention current, full-VDD current, share in percent) of the array."""
    retention = columns * sum(retention_paths)
    full = columns * sum(full_paths)
    finite("array current", retention, full)
    if retention <= 0 or full <= 0:
        raise ModelError("array currents must be positive")
    return retention, full, 100.0 * retention / full


# --------------------------------------------------------------------------
# Margin spread
# --------------------------------------------------------------------------
# Each lobe of the butterfly is taken as linear in the six threshold shifts,
# so it is Gaussian with
#
#   sigma_lobe^2 = sum over devices of (dM/dVt_i * sigma_Vt_i)^2
#
# where dM/dVt_i * sigma_Vt_i is half the change of the lobe between shifts
# of -sigma and +sigma. The margin is the smaller lobe, whose mean and sigma
# follow Clark's moments of the minimum of two Gaussians.

def lobe_spread(plus, minus):
    """Sigma of one lobe from its values at +sigma and -sigma of each device."""
    if len(plus) != len(minus) or not plus:
        raise ModelError("each device needs a +sigma and a -sigma margin")
    finite("shifted margin", *plus, *minus)
    terms = [(high - low) / 2 for high, low in zip(plus, minus)]
    return math.sqrt(sum(term * term for term in terms)), terms


def correlation(terms_a, terms_b, sigma_a, sigma_b):
    if sigma_a <= 0 or sigma_b <= 0:
        raise ModelError("a lobe has no spread")
    return sum(a * b for a, b in zip(terms_a, terms_b)) / (sigma_a * sigma_b)


def normal_pdf(x):
    return math.exp(-0.5 * x * x) / math.sqrt(2 * math.pi)


def normal_cdf(x):
    return 0.5 * math.erfc(-x / math.sqrt(2))


def minimum_moments(mean_a, sigma_a, mean_b, sigma_b, rho):
    """(mean, sigma) of min(A, B) for jointly Gaussian A and B (Clark)."""
    finite("lobe", mean_a, sigma_a, mean_b, sigma_b, rho)
    if sigma_a < 0 or sigma_b < 0 or not -1 <= rho <= 1:
        raise ModelError("sigmas must be positive and the correlation within -1 to 1")
    theta = math.sqrt(max(sigma_a ** 2 + sigma_b ** 2 - 2 * rho * sigma_a * sigma_b, 0.0))
    if theta == 0:
        return min(mean_a, mean_b), sigma_a
    alpha = (mean_b - mean_a) / theta
    first = mean_a * normal_cdf(alpha) + mean_b * normal_cdf(-alpha) - theta * normal_pdf(alpha)
    second = ((mean_a ** 2 + sigma_a ** 2) * normal_cdf(alpha)
              + (mean_b ** 2 + sigma_b ** 2) * normal_cdf(-alpha)
              - (mean_a + mean_b) * theta * normal_pdf(alpha))
    return first, math.sqrt(max(second - first * first, 0.0))


def four_sigma(mean, sigma):
    finite("margin", mean, sigma)
    if sigma < 0:
        raise ModelError("sigma must not be negative")
    return mean - 4 * sigma


# --------------------------------------------------------------------------
# Retention yield
# --------------------------------------------------------------------------
#   P_cell  = Phi(-mean_q0 / sigma_q0) + Phi(-mean_q1 / sigma_q1)
#   P_array = 1 - (1 - P_cell)^N

def cell_failure(lobes):
    """Probability that a cell cannot hold one of its values.

    lobes is a list of (mean, sigma). The lobes close on opposite threshold
    shifts, so the two events hardly overlap and their probabilities add.
    """
    total = 0.0
    for mean, sigma in lobes:
        finite("lobe", mean, sigma)
        if sigma <= 0:
            raise ModelError("a lobe has no spread")
        total += normal_cdf(-mean / sigma)
    return min(total, 1.0)


def log10_normal_tail(x):
    """log10 of Phi(-x), with the asymptotic series where Phi underflows."""
    finite("tail", x)
    if x < 35:
        return math.log10(normal_cdf(-x))
    series = 1 - 1 / x ** 2 + 3 / x ** 4
    return (-0.5 * x * x - math.log(x * math.sqrt(2 * math.pi)) + math.log(series)) / math.log(10)


def log10_cell_failure(lobes):
    """log10 of the cell failure probability, for lobes far beyond 38 sigma."""
    tails = []
    for mean, sigma in lobes:
        finite("lobe", mean, sigma)
        if sigma <= 0:
            raise ModelError("a lobe has no spread")
        tails.append(log10_normal_tail(mean / sigma))
    top = max(tails)
    return top + math.log10(sum(10 ** (tail - top) for tail in tails))


def log10_array_failure(log10_cell, bits):
    """log10 of P_array; N * P_cell once P_cell is too small for 1 - (1 - P)^N."""
    finite("cell failure", log10_cell)
    if log10_cell > -15:
        return math.log10(array_failure(10 ** log10_cell, bits))
    return math.log10(bits) + log10_cell


def array_failure(cell_probability, bits):
    if not 0 <= cell_probability <= 1 or bits < 1:
        raise ModelError("the cell probability must lie in 0 to 1 and the array hold a bit")
    if cell_probability == 1:
        return 1.0
    return -math.expm1(bits * math.log1p(-cell_probability))
