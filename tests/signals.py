# ==============================================================================
# signals.py   synthetic transient traces for the measurement tests
# ==============================================================================
import numpy as np

CARRIER_HZ = 2.45e9
PERIOD = 1.0 / CARRIER_HZ


def sample_times(periods, samples_per_period=16, jitter=0.2):
    """Unevenly spaced samples over whole carrier periods from t = 0."""
    index = np.arange(periods * samples_per_period + 1)
    offsets = jitter * np.sin(2.3 * index)
    offsets[[0, -1]] = 0.0
    return (index + offsets) * PERIOD / samples_per_period


def per_period(time, values):
    """Value of the carrier period that each sample falls in."""
    period = np.minimum(np.floor(time / PERIOD).astype(int), len(values) - 1)
    return np.asarray(values, dtype=float)[period]


def carrier(time, amplitude=1.0, phase=0.0):
    # sin keeps a per-period amplitude continuous at the period edges
    return amplitude * np.sin(2.0 * np.pi * CARRIER_HZ * time + phase)


def stepped_gain(time, gains_db, source=0.5):
    """vsrc and vout with the given gain in dB in each carrier period."""
    vsrc = carrier(time, source)
    vout = carrier(time, per_period(time, source * 10.0 ** (np.asarray(gains_db) / 20.0)))
    return vsrc, vout


def window(first_period, last_period):
    """Start and stop of the periods first_period to last_period inclusive."""
    return first_period * PERIOD, (last_period + 1) * PERIOD
