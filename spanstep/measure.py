# ==============================================================================
# measure.py   figures from .ac and transient bench data
# ==============================================================================
import math
import numbers
import re
from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline

from .arguments import positive_number, real_number

CARRIER_HZ = 2.45e9
REFERENCE_HZ = 2.5e9
STEP_DB = 0.25
ERROR_LIMIT_DB = 0.2
ERROR_LIMIT_FRACTION = 0.05
LOAD_OHM = 50.0

GRID_POINTS = 64
MAX_SAMPLE_STEP = 1.0 / 8.0
PERIOD_SLACK = 1e-3

DRIVER_BITS = 5
GATE_LOW_FRACTION = 0.1
GATE_HIGH_FRACTION = 0.9
HOLD_LINES = ("supply", "hold") + tuple(
    f"{line}{bit}" for line in ("gt", "gs") for bit in range(DRIVER_BITS)
)

NAME_PATTERN = re.compile(r"[A-Za-z0-9_]+")


class CompressionPoint(NamedTuple):
    pin_dbm: float
    lower_bound: bool


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
def _real(values, name, minimum_size=1, dtype=float):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be a 1-D array")
    if array.size < minimum_size:
        raise ValueError(f"{name} has {array.size} values, at least {minimum_size} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinity")
    return array


def _count(value, name, minimum):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def _trace(time, *signals):
    time = _real(time, "time", minimum_size=2)
    if np.any(np.diff(time) < 0.0):
        raise ValueError("time is not in ascending order")
    if time[-1] <= time[0]:
        raise ValueError("time covers no interval")
    checked = []
    for name, signal in signals:
        signal = _real(signal, name)
        if signal.size != time.size:
            raise ValueError(f"{name} has {signal.size} samples, time has {time.size}")
        checked.append(signal)
    return time, checked


def _window(time, start, stop, slack, label="window"):
    start = real_number(start, f"{label} start")
    stop = real_number(stop, f"{label} stop")
    if stop <= start:
        raise ValueError(f"{label} {start:g} to {stop:g} is empty")
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(
            f"{label} {start:g} to {stop:g} is outside the data ({time[0]:g} to {time[-1]:g})"
        )
    return start, stop


def _name(value, label):
    if not isinstance(value, str) or not NAME_PATTERN.fullmatch(value):
        raise ValueError(f"{label} name {value!r} is not a plain word")
    return value


def _unique(names, label):
    seen = set()
    for name in names:
        if name in seen:
            raise ValueError(f"{label} {name!r} appears twice")
        seen.add(name)


# ------------------------------------------------------------------------------
# S-parameter figures
# ------------------------------------------------------------------------------
# s has shape (codes, frequencies, 2, 2) with s[..., 1, 0] = S21, code = index.
def _s_set(s, minimum_codes=1):
    if s is None:
        raise ValueError("S-parameters are missing")
    try:
        s = np.asarray(s, dtype=complex)
    except (TypeError, ValueError):
        raise ValueError("S-parameters are not numeric") from None
    if s.ndim != 4 or s.shape[2:] != (2, 2):
        raise ValueError(f"S-parameters must have shape (codes, frequencies, 2, 2), got {s.shape}")
    if s.shape[0] < minimum_codes or s.shape[1] == 0:
        raise ValueError(f"S-parameters hold {s.shape[0]} codes at {s.shape[1]} frequencies")
    if not np.all(np.isfinite(s)):
        raise ValueError("S-parameters contain NaN or infinity")
    return s


def _reference_index(frequency, s, reference_hz):
    frequency = _real(frequency, "frequency")
    if frequency.size != s.shape[1]:
        raise ValueError(f"{frequency.size} frequencies for {s.shape[1]} S-parameter points")
    if np.any(np.diff(frequency) <= 0.0):
        raise ValueError("frequency is not strictly ascending")
    reference_hz = positive_number(reference_hz, "reference frequency")
    if not frequency[0] * (1 - 1e-9) <= reference_hz <= frequency[-1] * (1 + 1e-9):
        raise ValueError(f"{reference_hz:g} Hz is outside the sweep")
    return int(np.argmin(np.abs(frequency - reference_hz)))


def _loss_db(values):
    with np.errstate(divide="ignore"):
        return -20.0 * np.log10(np.abs(values))


def attenuation_db(s):
    """-20 log10 |S21| per code and frequency."""
    s21 = _s_set(s)[..., 1, 0]
    if np.any(s21 == 0.0):
        raise ValueError("S21 is zero, attenuation is infinite")
    return _loss_db(s21)


def attenuation_error_db(s, step_db=STEP_DB):
    """Attenuation relative to code 0 minus its nominal step_db * code."""
    attenuation = attenuation_db(s)
    codes = np.arange(attenuation.shape[0])[:, np.newaxis]
    return attenuation - attenuation[0] - step_db * codes


def _code_errors(s, step_db):
    s = _s_set(s, minimum_codes=2)
    step_db = positive_number(step_db, "step_db")
    error = attenuation_error_db(s, step_db)[1:]
    codes = np.arange(1, s.shape[0])[:, np.newaxis]
    return codes, error, step_db


def il_ref_db(frequency, s, reference_hz=REFERENCE_HZ):
    s = _s_set(s)
    index = _reference_index(frequency, s, reference_hz)
    return float(attenuation_db(s)[0, index])


def error_margin_db(s, step_db=STEP_DB):
    codes, error, step_db = _code_errors(s, step_db)
    limit = ERROR_LIMIT_DB + ERROR_LIMIT_FRACTION * step_db * codes
    return float(np.min(limit - np.abs(error)))


def error_worst_db(s, step_db=STEP_DB):
    _, error, _ = _code_errors(s, step_db)
    return float(np.max(np.abs(error)))


def _return_loss(values, port):
    loss = _loss_db(values)
    worst = float(np.min(loss))
    if not math.isfinite(worst):
        raise ValueError(f"{port} is zero everywhere, return loss is infinite")
    return worst


def rl_in_db(s):
    return _return_loss(_s_set(s)[..., 0, 0], "S11")


def rl_out_db(s):
    return _return_loss(_s_set(s)[..., 1, 1], "S22")


def insertion_phase_deg(frequency, s, reference_hz=REFERENCE_HZ):
    """Insertion phase of every code against code 0, wrapped to (-180, 180]."""
    s = _s_set(s)
    index = _reference_index(frequency, s, reference_hz)
    s21 = s[:, index, 1, 0]
    if np.any(s21 == 0.0):
        raise ValueError("S21 is zero, its phase is undefined")
    phase = np.degrees(np.angle(s21 / s21[0]))
    phase[phase <= -180.0] += 360.0
    return phase


def phase_spread_deg(frequency, s, reference_hz=REFERENCE_HZ):
    phase = insertion_phase_deg(frequency, s, reference_hz)
    return float(np.max(phase) - np.min(phase))


def signed_worst(error):
    """Code and signed value of the largest error in magnitude."""
    error = _real(error, "error", minimum_size=2)
    code = int(np.argmax(np.abs(error)))
    return code, float(error[code])


def agreement_figures(model_error, transistor_error):
    """Model against transistors, each an error per code at one frequency."""
    model_error = _real(model_error, "model error", minimum_size=2)
    transistor_error = _real(transistor_error, "transistor error", minimum_size=2)
    if model_error.size != transistor_error.size:
        raise ValueError(f"{model_error.size} model codes against {transistor_error.size} transistor codes")
    model_code, model_worst = signed_worst(model_error)
    transistor_code, transistor_worst = signed_worst(transistor_error)
    return {
        "agreement_db": abs(model_worst - transistor_worst),
        "model_error_worst_db": model_worst,
        "transistor_error_worst_db": transistor_worst,
        "model_worst_code": model_code,
        "transistor_worst_code": transistor_code,
        "state_difference_db": float(np.max(np.abs(model_error - transistor_error))),
    }


def rms_error_db(s, step_db=STEP_DB):
    """RMS of the attenuation error over every state but the reference, worst over the band."""
    _, error, _ = _code_errors(s, step_db)
    return float(np.max(np.sqrt(np.mean(error**2, axis=0))))


def rms_phase_deg(s):
    """RMS of each state's insertion phase against the reference state's, worst over the band."""
    s = _s_set(s, minimum_codes=2)
    s21 = s[..., 1, 0]
    if np.any(s21 == 0.0):
        raise ValueError("S21 is zero, its phase is undefined")
    phase = np.degrees(np.angle(s21[1:] / s21[0]))
    return float(np.max(np.sqrt(np.mean(phase**2, axis=0))))


def sparam_figures(frequency, s, reference_hz=REFERENCE_HZ):
    s = _s_set(s, minimum_codes=2)
    return {
        "il_ref_db": il_ref_db(frequency, s, reference_hz),
        "error_margin_db": error_margin_db(s),
        "error_worst_db": error_worst_db(s),
        "rl_in_db": rl_in_db(s),
        "rl_out_db": rl_out_db(s),
        "phase_spread_deg": phase_spread_deg(frequency, s, reference_hz),
        "rms_error_db": rms_error_db(s),
        "rms_phase_deg": rms_phase_deg(s),
    }


# ------------------------------------------------------------------------------
# Carrier demodulation
# ------------------------------------------------------------------------------
def _resample(time, signal, grid, period):
    """Cubic spline through the samples around the grid, evaluated on it."""
    low, high = grid.min(), grid.max()
    first = max(int(np.searchsorted(time, low, side="right")) - 3, 0)
    last = min(int(np.searchsorted(time, high, side="left")) + 3, time.size)
    t = time[first:last]
    x = signal[first:last]

    # ngspice can print two samples at one time stamp; keep the later one
    keep = np.append(np.diff(t) > 0.0, True)
    t, x = t[keep], x[keep]

    steps = np.diff(t)
    covering = (t[1:] > low) & (t[:-1] < high)
    if t.size < 4 or np.max(steps[covering], initial=0.0) > MAX_SAMPLE_STEP * period:
        raise ValueError(
            f"samples from {low:g} to {high:g} s are too sparse for the carrier "
            f"(at most {MAX_SAMPLE_STEP * period:g} s apart needed)"
        )
    return CubicSpline(t, x)(grid)


def _period_starts(time, carrier_hz, start, stop, minimum, label):
    carrier_hz = positive_number(carrier_hz, "carrier")
    period = 1.0 / carrier_hz
    start, stop = _window(time, start, stop, PERIOD_SLACK * period, label)
    count = int(math.floor((stop - start) * carrier_hz + PERIOD_SLACK))
    if count < minimum:
        raise ValueError(
            f"{label} {start:g} to {stop:g} holds {count} whole carrier periods, "
            f"at least {minimum} needed"
        )
    return start + period * np.arange(count), period


def _period_integrals(time, signals, starts, period, frequency_hz):
    """Mean of each signal times exp(-j w t) over every period, by the trapezoidal rule."""
    offsets = np.linspace(0.0, period, GRID_POINTS + 1)
    grid = starts[:, np.newaxis] + offsets
    weights = np.full(GRID_POINTS + 1, 1.0 / GRID_POINTS)
    weights[[0, -1]] *= 0.5
    kernel = np.exp(-2j * np.pi * frequency_hz * grid) * weights
    results = []
    for signal in signals:
        values = _resample(time, signal, grid.ravel(), period).reshape(grid.shape)
        results.append(np.sum(values * kernel, axis=1))
    return results


def fundamental(time, signal, carrier_hz, start, stop, label="window"):
    """Complex peak amplitude at the carrier over the whole periods from start."""
    time, (signal,) = _trace(time, ("signal", signal))
    starts, period = _period_starts(time, carrier_hz, start, stop, 1, label)
    (integral,) = _period_integrals(time, [signal], starts, period, 1.0 / period)
    return complex(2.0 * np.mean(integral))


def period_gain_db(time, vsrc, vout, carrier_hz, start, stop, label="window"):
    """Centre times and 20 log10 |Vout| / |Vsrc| of every whole period in a window."""
    time, (vsrc, vout) = _trace(time, ("vsrc", vsrc), ("vout", vout))
    starts, period = _period_starts(time, carrier_hz, start, stop, 2, label)
    source, output = _period_integrals(time, [vsrc, vout], starts, period, 1.0 / period)
    if np.any(np.abs(source) == 0.0):
        raise ValueError(f"vsrc has no carrier in {label} {start:g} to {stop:g}")
    with np.errstate(divide="ignore"):
        gain = 20.0 * np.log10(np.abs(output) / np.abs(source))
    if not np.all(np.isfinite(gain)):
        raise ValueError(f"vout has no carrier in {label} {start:g} to {stop:g}")
    return starts + 0.5 * period, gain


def period_mean(time, signal, carrier_hz, start, label="period"):
    """Mean of a signal over the one carrier period from start."""
    time, (signal,) = _trace(time, ("signal", signal))
    carrier_hz = positive_number(carrier_hz, "carrier")
    period = 1.0 / carrier_hz
    start = real_number(start, f"{label} start")
    starts, _ = _period_starts(time, carrier_hz, start, start + period, 1, label)
    (integral,) = _period_integrals(time, [signal], starts, period, 0.0)
    return float(integral[0].real)


def window_mean(time, signal, start, stop, label="window"):
    """Time-weighted mean of the straight-line trace through the samples."""
    time, (signal,) = _trace(time, ("signal", signal))
    start, stop = _window(time, start, stop, 1e-6 * (time[-1] - time[0]), label)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    x = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum(0.5 * (x[1:] + x[:-1]) * np.diff(t)) / (stop - start))


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------
def available_power_dbm(vsrc_amplitude):
    """Power available from a 50 ohm source of this peak EMF."""
    return 10.0 * np.log10(np.abs(vsrc_amplitude) ** 2 / (8.0 * LOAD_OHM) / 1e-3)


def load_power_dbm(vout_amplitude):
    return 10.0 * np.log10(np.abs(vout_amplitude) ** 2 / (2.0 * LOAD_OHM) / 1e-3)


def compression_sweep(time, vsrc, vout, carrier_hz, periods_per_step, settle_periods):
    """Pin and gain in dB of each whole step of a power sweep starting at t = 0."""
    time, (vsrc, vout) = _trace(time, ("vsrc", vsrc), ("vout", vout))
    carrier_hz = positive_number(carrier_hz, "carrier")
    periods_per_step = _count(periods_per_step, "periods per step", 1)
    settle_periods = _count(settle_periods, "settle periods", 0)
    if periods_per_step - settle_periods < 2:
        raise ValueError("fewer than two carrier periods per step remain after settling")
    period = 1.0 / carrier_hz
    if abs(time[0]) > PERIOD_SLACK * period:
        raise ValueError(f"the sweep must start at t = 0, data starts at {time[0]:g} s")

    step_time = periods_per_step * period
    steps = int(math.floor(time[-1] / step_time + PERIOD_SLACK))
    if steps < 2:
        raise ValueError(f"the data holds {steps} whole steps, at least 2 needed")

    amplitudes = []
    for step in range(steps):
        start = (step * periods_per_step + settle_periods) * period
        stop = (step + 1) * step_time
        label = f"step {step}"
        amplitudes.append((
            fundamental(time, vsrc, carrier_hz, start, stop, label),
            fundamental(time, vout, carrier_hz, start, stop, label),
        ))
    source, output = np.array(amplitudes).T
    if np.any(np.abs(source) == 0.0) or np.any(np.abs(output) == 0.0):
        raise ValueError("a step of the sweep has no carrier")
    pin = available_power_dbm(source)
    return pin, load_power_dbm(output) - pin


def p1db(pin_dbm, gain_db):
    """Input 1 dB compression point, or the top of the sweep as a lower bound."""
    pin = _real(pin_dbm, "pin_dbm", minimum_size=2)
    gain = _real(gain_db, "gain_db", minimum_size=2)
    if pin.size != gain.size:
        raise ValueError(f"{pin.size} input powers for {gain.size} gains")
    if np.any(np.diff(pin) <= 0.0):
        raise ValueError("input power does not rise from step to step")

    target = gain[0] - 1.0
    compressed = np.nonzero(gain <= target)[0]
    if compressed.size == 0:
        return CompressionPoint(float(pin[-1]), True)
    upper = compressed[0]
    lower = upper - 1
    fraction = (gain[lower] - target) / (gain[lower] - gain[upper])
    return CompressionPoint(float(pin[lower] + fraction * (pin[upper] - pin[lower])), False)


def compression_point(time, vsrc, vout, carrier_hz, periods_per_step, settle_periods):
    pin, gain = compression_sweep(time, vsrc, vout, carrier_hz, periods_per_step, settle_periods)
    return p1db(pin, gain)


# ------------------------------------------------------------------------------
# Power-down, sequence and idle figures
# ------------------------------------------------------------------------------
def powerdown_figures(time, vsrc, vout, windows, carrier_hz=CARRIER_HZ):
    """windows holds (name, start, stop); the one named ref is the code-0 state."""
    windows = list(windows)
    names = [_name(name, "segment") for name, _, _ in windows]
    _unique(names, "segment")
    if "ref" not in names:
        raise ValueError("no segment named ref")
    if len(names) < 2:
        raise ValueError("no power-down segment besides ref")

    gains = {
        name: period_gain_db(time, vsrc, vout, carrier_hz, start, stop, f"segment {name}")[1]
        for name, start, stop in windows
    }
    reference = float(np.mean(gains["ref"]))
    attenuation = {name: reference - float(np.max(gain)) for name, gain in gains.items() if name != "ref"}

    figures = {f"pd_atten_{name}_db": value for name, value in attenuation.items()}
    figures["pd_atten_min_db"] = min(attenuation.values())
    return figures


def _checked_s21(values, name, size=None):
    s21 = _real(None if values is None else np.atleast_1d(values), f"{name} S21", dtype=complex)
    if size is not None and s21.size != size:
        raise ValueError(f"{name} S21 has {s21.size} points, the reference has {size}")
    if np.any(s21 == 0.0):
        raise ValueError(f"{name} S21 is zero, attenuation is infinite")
    return s21


def check_hold_levels(levels, name):
    """Fails unless hold is asserted and every gate line is in the inserted state."""
    if not isinstance(levels, dict):
        raise ValueError(f"{name} levels must be a mapping of line names to volts")
    volts = {line: real_number(levels.get(line), f"{name} {line}") for line in HOLD_LINES}
    supply = volts["supply"]
    if supply <= 0.0:
        raise ValueError(f"{name}: vddh reads {supply:g} V")

    low = GATE_LOW_FRACTION * supply
    high = GATE_HIGH_FRACTION * supply
    for line, level in volts.items():
        if line.startswith("gt") and level > low:
            raise ValueError(f"{name}: {line} at {level:.3f} V, above {low:.3f} V, the clamp did not hold")
        if (line == "hold" or line.startswith("gs")) and level < high:
            raise ValueError(f"{name}: {line} at {level:.3f} V, below {high:.3f} V, the clamp did not hold")


def pd_static_figures(reference_s21, cases):
    """Attenuation of each case against the reference, the least over frequency.

    cases maps a name to (S21, levels), levels giving supply, hold, gt0 to gt4
    and gs0 to gs4 in volts at the case's operating point.
    """
    reference = _checked_s21(reference_s21, "reference")
    cases = dict(cases)
    if not cases:
        raise ValueError("no power-down case")

    attenuation = {}
    for name, (s21, levels) in cases.items():
        _name(name, "case")
        s21 = _checked_s21(s21, name, reference.size)
        check_hold_levels(levels, name)
        attenuation[name] = float(np.min(20.0 * np.log10(np.abs(reference) / np.abs(s21))))

    figures = {"pd_atten_db": min(attenuation.values())}
    figures.update({f"pd_atten_{name}_db": value for name, value in attenuation.items()})
    return figures


def settled_gains(time, vsrc, vout, settled, carrier_hz):
    """Mean gain in dB over the periods of each (code, start, stop) window, by code."""
    codes = [_count(code, "settled code", 0) for code, _, _ in settled]
    if len(set(codes)) != len(codes):
        raise ValueError("a code has two settled windows")
    return {
        code: float(np.mean(
            period_gain_db(time, vsrc, vout, carrier_hz, start, stop, f"settled window of code {code}")[1]
        ))
        for code, (_, start, stop) in zip(codes, settled)
    }


def _dips(time, vsrc, vout, gains, dips, carrier_hz):
    """(dip in dB, centre time of its period) of each (from, to, start, stop) window.

    The dip is the least attenuation of any period in the window below the
    lesser attenuation of the two settled codes. Attenuation is the code-0 gain
    less the gain, so the code-0 gain cancels and the dip is the highest period
    gain in the window less the higher settled gain of the two codes."""
    values = []
    for source_code, target_code, start, stop in dips:
        levels = []
        for code in (source_code, target_code):
            code = _count(code, "dip code", 0)
            if code not in gains:
                raise ValueError(f"a dip refers to code {code}, which has no settled window")
            levels.append(gains[code])
        label = f"dip {source_code} to {target_code}"
        centres, gain = period_gain_db(time, vsrc, vout, carrier_hz, start, stop, label)
        worst = int(np.argmax(gain))
        values.append((float(gain[worst]) - max(levels), float(centres[worst])))
    return values


def sequence_figures(time, vsrc, vout, vchain, settled, shifts, carrier_hz=CARRIER_HZ, step_db=STEP_DB):
    """settled holds (code, start, stop), shifts (name, before, after)."""
    settled, shifts = list(settled), list(shifts)
    step_db = positive_number(step_db, "step_db")
    if not shifts:
        raise ValueError("no shift line")
    _unique([_name(name, "shift") for name, _, _ in shifts], "shift")

    # attenuation of each settled code
    mean_gain = settled_gains(time, vsrc, vout, settled, carrier_hz)
    if 0 not in mean_gain:
        raise ValueError("no settled window at code 0")
    if max(mean_gain) == 0:
        raise ValueError("no settled window at a code above 0")
    reference = mean_gain[0]
    attenuation = {code: reference - gain for code, gain in mean_gain.items()}
    margins = [
        ERROR_LIMIT_DB + ERROR_LIMIT_FRACTION * step_db * code - abs(value - step_db * code)
        for code, value in attenuation.items()
        if code > 0
    ]

    # chain DC level
    shift_values = {
        name: period_mean(time, vchain, carrier_hz, after, f"shift {name}")
        - period_mean(time, vchain, carrier_hz, before, f"shift {name}")
        for name, before, after in shifts
    }

    figures = {"function_margin_db": min(margins)}
    for name, value in shift_values.items():
        figures[f"chain_shift_{name}_mv"] = 1e3 * value
    figures["chain_shift_mv"] = 1e3 * max(abs(value) for value in shift_values.values())
    return figures


def transition_figures(time, vsrc, vout, settled, dips, carrier_hz=CARRIER_HZ):
    """settled holds (code, start, stop) of the two codes of one change, dips
    (from, to, start, stop) of the windows across it."""
    settled, dips = list(settled), list(dips)
    if len(settled) != 2:
        raise ValueError(f"{len(settled)} settled windows, one for each of the two codes needed")
    if not dips:
        raise ValueError("no dip window")
    gains = settled_gains(time, vsrc, vout, settled, carrier_hz)
    pairs = {(source_code, target_code) for source_code, target_code, _, _ in dips}
    if len(pairs) != 1:
        raise ValueError("the dip windows name more than one change")
    ((source_code, target_code),) = pairs
    if source_code == target_code:
        raise ValueError(f"the dip windows name code {source_code} on both sides of the change")

    values = _dips(time, vsrc, vout, gains, dips, carrier_hz)
    dip, centre = max(values)
    return {
        "glitch_dip_db": dip,
        "glitch_time_ns": 1e9 * centre,
        "step_db": gains[source_code] - gains[target_code],
    }


def idle_figures(time, idd, windows):
    """windows holds (name, start, stop); idd in A, figures in nA."""
    windows = list(windows)
    if not windows:
        raise ValueError("no idle window")
    names = [_name(name, "segment") for name, _, _ in windows]
    _unique(names, "segment")

    current = {
        name: 1e9 * window_mean(time, idd, start, stop, f"segment {name}") for name, start, stop in windows
    }
    figures = {f"idd_{name}_na": value for name, value in current.items()}
    figures["idd_worst_na"] = max(current.values())
    return figures
