# ==============================================================================
# test_measure.py   S-parameter, demodulation and bench figures
# ==============================================================================
import numpy as np
import pytest

from signals import CARRIER_HZ, PERIOD, carrier, per_period, sample_times, stepped_gain, window
from spanstep import measure

FREQUENCY = np.array([2.40e9, 2.45e9, 2.50e9])


# ------------------------------------------------------------------------------
# S-parameter sets
# ------------------------------------------------------------------------------
def s_set(loss_db, phase_deg=None, return_in_db=None, return_out_db=None):
    """S-parameters of codes x frequencies from attenuation, phase and return losses."""
    loss_db = np.asarray(loss_db, dtype=float)
    phase_deg = np.zeros_like(loss_db) if phase_deg is None else phase_deg
    return_in_db = np.full_like(loss_db, 20.0) if return_in_db is None else return_in_db
    return_out_db = np.full_like(loss_db, 20.0) if return_out_db is None else return_out_db
    s = np.empty(loss_db.shape + (2, 2), dtype=complex)
    s[..., 1, 0] = 10.0 ** (-loss_db / 20.0) * np.exp(1j * np.radians(np.asarray(phase_deg)))
    s[..., 0, 1] = s[..., 1, 0]
    s[..., 0, 0] = 10.0 ** (-np.asarray(return_in_db) / 20.0) * np.exp(0.3j)
    s[..., 1, 1] = 10.0 ** (-np.asarray(return_out_db) / 20.0) * np.exp(-1.1j)
    return s


def ideal_loss(codes, reference=(2.0, 2.1, 2.2)):
    return np.array(reference) + 0.25 * np.arange(codes)[:, np.newaxis]


def test_attenuation_and_reference_loss():
    s = s_set(ideal_loss(4, reference=(1.0, 2.0, 3.0)))
    assert measure.attenuation_db(s)[0] == pytest.approx([1.0, 2.0, 3.0])
    assert measure.il_ref_db(FREQUENCY, s) == pytest.approx(3.0)
    assert measure.il_ref_db(FREQUENCY, s, reference_hz=2.44e9) == pytest.approx(2.0)


def test_error_margin_known_answer():
    loss = ideal_loss(4)
    loss[1, 0] += 0.05
    loss[3, 2] -= 0.15
    s = s_set(loss)
    # code 1: 0.2125 - 0.05, code 2: 0.225, code 3: 0.2375 - 0.15
    assert measure.error_margin_db(s) == pytest.approx(0.0875, abs=1e-9)
    assert measure.error_worst_db(s) == pytest.approx(0.15, abs=1e-9)


@pytest.mark.parametrize("worst_code", [1, 5])
def test_error_worst_found_first_and_last(worst_code):
    loss = ideal_loss(6)
    loss[1:, 1] += 0.02
    loss[worst_code, 1] = loss[0, 1] + 0.25 * worst_code - 0.18
    s = s_set(loss)
    assert measure.error_worst_db(s) == pytest.approx(0.18, abs=1e-9)
    expected = 0.2 + 0.0125 * worst_code - 0.18
    assert measure.error_margin_db(s) == pytest.approx(expected, abs=1e-9)


def test_error_is_relative_to_code_zero():
    loss = ideal_loss(3)
    s = s_set(loss)
    shifted = s_set(loss + 0.7)
    assert measure.error_margin_db(shifted) == pytest.approx(measure.error_margin_db(s), abs=1e-12)
    loss[0] += 0.1
    assert measure.error_worst_db(s_set(loss)) == pytest.approx(0.1, abs=1e-9)


@pytest.mark.parametrize("worst", [(0, 0), (3, 2)])
def test_return_loss_worst_first_and_last(worst):
    loss = ideal_loss(4)
    return_in = np.full_like(loss, 20.0)
    return_out = np.full_like(loss, 18.0)
    return_in[worst] = 12.0
    return_out[worst[0], 1] = 15.0
    s = s_set(loss, return_in_db=return_in, return_out_db=return_out)
    assert measure.rl_in_db(s) == pytest.approx(12.0, abs=1e-9)
    assert measure.rl_out_db(s) == pytest.approx(15.0, abs=1e-9)

    swapped = s[..., ::-1, ::-1]
    assert measure.rl_in_db(swapped) == pytest.approx(15.0, abs=1e-9)
    assert measure.rl_out_db(swapped) == pytest.approx(12.0, abs=1e-9)


def test_phase_spread_known_answer():
    loss = ideal_loss(4)
    phase = np.array([[0.0, 0.0, -30.0], [40.0, 0.0, -32.0], [0.0, 0.0, -27.0], [0.0, 0.0, -30.5]])
    s = s_set(loss, phase_deg=phase)
    assert measure.phase_spread_deg(FREQUENCY, s) == pytest.approx(5.0, abs=1e-9)
    assert measure.phase_spread_deg(FREQUENCY, s, reference_hz=2.4e9) == pytest.approx(40.0, abs=1e-9)


def test_insertion_phase_against_code_zero():
    phase = np.zeros((3, 3))
    phase[:, 2] = [-30.0, -32.0, -27.0]
    phase[1, 0] = 40.0
    s = s_set(ideal_loss(3), phase_deg=phase)
    assert measure.insertion_phase_deg(FREQUENCY, s) == pytest.approx([0.0, -2.0, 3.0], abs=1e-9)
    assert measure.insertion_phase_deg(FREQUENCY, s, reference_hz=2.4e9) == pytest.approx([0.0, 40.0, 0.0], abs=1e-9)


def test_phase_spread_wraps():
    phase = np.zeros((3, 3))
    phase[:, 2] = [10.0, 10.0 + 175.0, 10.0 - 178.0]
    s = s_set(ideal_loss(3), phase_deg=phase)
    assert measure.phase_spread_deg(FREQUENCY, s) == pytest.approx(353.0, abs=1e-9)


def test_phase_spread_half_turn_reads_plus_180():
    # S21 of -1 at code 0 and 0.5 at code 1 divide to -0.5 - 0j, which np.angle puts at -180
    s = s_set(ideal_loss(3))
    s[:, 2, 1, 0] = [-1.0 + 0.0j, 0.5 + 0.0j, -0.5 * np.exp(-1j * np.radians(170.0))]
    assert measure.phase_spread_deg(FREQUENCY, s) == pytest.approx(350.0, abs=1e-9)


def test_phase_spread_against_code_zero():
    phase = np.zeros((3, 3))
    phase[:, 2] = [0.0, 100.0, 50.0]
    spread = measure.phase_spread_deg(FREQUENCY, s_set(ideal_loss(3), phase_deg=phase + 20.0))
    assert spread == pytest.approx(100.0, abs=1e-9)
    phase[0, 2] -= 20.0
    spread = measure.phase_spread_deg(FREQUENCY, s_set(ideal_loss(3), phase_deg=phase))
    assert spread == pytest.approx(120.0, abs=1e-9)


# model against transistors: the worst state of each, its signed error
AGREEMENT_CASES = [
    # model worst is code 2 (-0.30), transistor worst code 1 (-0.35)
    ([0.0, 0.10, -0.30, 0.20], [0.0, -0.35, 0.10, 0.05], 0.05, 2, 1, 0.45),
    # a positive worst beats a smaller negative one
    ([0.0, -0.20, 0.25, 0.05], [0.0, 0.10, -0.15, 0.32], 0.07, 2, 3, 0.40),
]


@pytest.mark.parametrize("model_error, transistor_error, agreement, model_code, transistor_code, largest",
                         AGREEMENT_CASES)
def test_agreement_takes_each_worst_state(model_error, transistor_error, agreement, model_code,
                                          transistor_code, largest):
    figures = measure.agreement_figures(model_error, transistor_error)
    assert figures["agreement_db"] == pytest.approx(agreement)
    assert figures["model_worst_code"] == model_code
    assert figures["transistor_worst_code"] == transistor_code
    assert figures["model_error_worst_db"] == pytest.approx(model_error[model_code])
    assert figures["transistor_error_worst_db"] == pytest.approx(transistor_error[transistor_code])
    assert figures["state_difference_db"] == pytest.approx(largest)

    swapped = measure.agreement_figures(transistor_error, model_error)
    assert swapped["agreement_db"] == pytest.approx(agreement)
    assert swapped["model_worst_code"] == transistor_code
    assert swapped["transistor_worst_code"] == model_code


@pytest.mark.parametrize("model_error, transistor_error, message", [
    ([0.0, 0.1, 0.2], [0.0, 0.1], "codes"),
    ([0.0, np.nan], [0.0, 0.1], "NaN"),
    ([0.0], [0.0], "at least 2"),
    (None, [0.0, 0.1], "missing"),
])
def test_agreement_rejects(model_error, transistor_error, message):
    with pytest.raises(ValueError, match=message):
        measure.agreement_figures(model_error, transistor_error)


def test_sparam_figures_names():
    figures = measure.sparam_figures(FREQUENCY, s_set(ideal_loss(32)))
    assert list(figures) == [
        "il_ref_db", "error_margin_db", "error_worst_db", "rl_in_db", "rl_out_db", "phase_spread_deg",
        "rms_error_db", "rms_phase_deg",
    ]
    assert figures["error_worst_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["error_margin_db"] == pytest.approx(0.2125, abs=1e-9)


def test_rms_errors_over_the_states():
    # three states: errors of +0.3 and -0.4 dB at the band's top, so the RMS
    # there is 0.3536 and below it 0.1
    loss = ideal_loss(3)
    loss[1] += [0.1, 0.1, 0.3]
    loss[2] += [-0.1, 0.1, -0.4]
    phase = np.zeros_like(loss)
    phase[1] = [2.0, 6.0, 0.0]
    phase[2] = [-2.0, -8.0, 0.0]
    s = s_set(loss, phase)
    assert measure.rms_error_db(s) == pytest.approx(np.sqrt((0.3**2 + 0.4**2) / 2), abs=1e-9)
    assert measure.rms_phase_deg(s) == pytest.approx(np.sqrt((6.0**2 + 8.0**2) / 2), abs=1e-9)
    # the worst frequency is picked whichever comes first
    assert measure.rms_error_db(s[:, ::-1]) == pytest.approx(measure.rms_error_db(s))
    assert measure.rms_phase_deg(s[:, ::-1]) == pytest.approx(measure.rms_phase_deg(s))
    with pytest.raises(ValueError):
        measure.rms_phase_deg(s[:1])


def test_sparam_rejects_bad_input():
    s = s_set(ideal_loss(4))
    nan = s.copy()
    nan[2, 1, 1, 0] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.error_margin_db(nan)
    with pytest.raises(ValueError, match="shape"):
        measure.rl_in_db(s[0])
    with pytest.raises(ValueError, match="missing"):
        measure.rl_out_db(None)
    with pytest.raises(ValueError, match="numeric"):
        measure.error_worst_db("s21")
    with pytest.raises(ValueError, match="codes"):
        measure.error_margin_db(s[:1])
    with pytest.raises(ValueError, match="frequencies"):
        measure.il_ref_db(FREQUENCY[:2], s)
    with pytest.raises(ValueError, match="ascending"):
        measure.il_ref_db(FREQUENCY[::-1], s)
    with pytest.raises(ValueError, match="outside"):
        measure.phase_spread_deg(FREQUENCY, s, reference_hz=2.6e9)
    zero = s.copy()
    zero[1, 0, 1, 0] = 0.0
    with pytest.raises(ValueError, match="zero"):
        measure.error_worst_db(zero)


# ------------------------------------------------------------------------------
# Demodulation
# ------------------------------------------------------------------------------
def test_fundamental_amplitude_and_phase():
    time = sample_times(20)
    omega = 2.0 * np.pi * CARRIER_HZ
    signal = 0.8 * np.cos(omega * time + 0.5) + 1.2 + 0.1 * np.cos(3.0 * omega * time)
    amplitude = measure.fundamental(time, signal, CARRIER_HZ, 2 * PERIOD, 18 * PERIOD)
    assert abs(amplitude) == pytest.approx(0.8, rel=2e-4)
    assert np.angle(amplitude) == pytest.approx(0.5, abs=1e-3)


def test_fundamental_uses_whole_periods_only():
    time = sample_times(12)
    signal = carrier(time, per_period(time, [1.0] * 4 + [3.0] * 8))
    # 3.6 periods from period 4 hold three whole periods at amplitude 3
    amplitude = measure.fundamental(time, signal, CARRIER_HZ, 4 * PERIOD, 7.6 * PERIOD)
    assert abs(amplitude) == pytest.approx(3.0, rel=1e-3)


def test_period_gain_known_ratio():
    time = sample_times(10)
    vsrc = carrier(time, 0.6)
    vout = carrier(time, 0.3, phase=-1.0) + 0.05
    start, stop = window(1, 8)
    centres, gain = measure.period_gain_db(time, vsrc, vout, CARRIER_HZ, start, stop)
    assert centres == pytest.approx((np.arange(1, 9) + 0.5) * PERIOD)
    assert gain == pytest.approx(np.full(8, -6.0206), abs=0.01)

    _, inverse = measure.period_gain_db(time, vout, vsrc, CARRIER_HZ, start, stop)
    assert inverse == pytest.approx(np.full(8, 6.0206), abs=0.01)


def test_period_gain_follows_each_period():
    time = sample_times(6)
    vsrc, vout = stepped_gain(time, [-1.0, -1.0, -4.0, -4.0, -2.5, -2.5])
    _, gain = measure.period_gain_db(time, vsrc, vout, CARRIER_HZ, 0.0, 6 * PERIOD)
    assert gain == pytest.approx([-1.0, -1.0, -4.0, -4.0, -2.5, -2.5], abs=0.01)


def test_means():
    time = sample_times(6)
    signal = 1.2 + carrier(time, 0.3, phase=0.4)
    assert measure.period_mean(time, signal, CARRIER_HZ, 2 * PERIOD) == pytest.approx(1.2, abs=1e-5)
    assert measure.window_mean([0.0, 1.0, 3.0], [0.0, 2.0, 2.0], 0.0, 3.0) == pytest.approx(5.0 / 3.0)
    assert measure.window_mean([0.0, 1.0, 3.0], [0.0, 2.0, 2.0], 0.5, 2.0) == pytest.approx(2.75 / 1.5)


def test_duplicate_time_stamps_are_accepted():
    time = sample_times(6)
    time = np.insert(time, 40, time[40])
    vsrc, vout = stepped_gain(time, [-3.0] * 6)
    _, gain = measure.period_gain_db(time, vsrc, vout, CARRIER_HZ, 0.0, 6 * PERIOD)
    assert gain == pytest.approx(np.full(6, -3.0), abs=0.01)


def demodulation_inputs():
    time = sample_times(8)
    vsrc, vout = stepped_gain(time, [-3.0] * 8)
    return time, vsrc, vout


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda t, s, o: (t, s, o[:-1], 0.0, 4 * PERIOD), "samples"),
        (lambda t, s, o: (t, np.where(t > 2 * PERIOD, np.nan, s), o, 0.0, 4 * PERIOD), "NaN"),
        (lambda t, s, o: (t, s, o, 2 * PERIOD, 2 * PERIOD), "empty"),
        (lambda t, s, o: (t, s, o, 6 * PERIOD, 10 * PERIOD), "outside"),
        (lambda t, s, o: (t, s, o, -PERIOD, 2 * PERIOD), "outside"),
        (lambda t, s, o: (t, s, o, 0.0, 1.9 * PERIOD), "whole carrier periods"),
        (lambda t, s, o: (t[::-1], s, o, 0.0, 4 * PERIOD), "ascending"),
        (lambda t, s, o: (t[::4], s[::4], o[::4], 0.0, 4 * PERIOD), "sparse"),
        (lambda t, s, o: (t, None, o, 0.0, 4 * PERIOD), "missing"),
        (lambda t, s, o: (t, ["x"] * t.size, o, 0.0, 4 * PERIOD), "numeric"),
        (lambda t, s, o: (t, s, np.zeros_like(o), 0.0, 4 * PERIOD), "no carrier"),
    ],
)
def test_period_gain_rejects(change, message):
    time, vsrc, vout, start, stop = change(*demodulation_inputs())
    with pytest.raises(ValueError, match=message):
        measure.period_gain_db(time, vsrc, vout, CARRIER_HZ, start, stop)


def test_window_mean_rejects():
    with pytest.raises(ValueError, match="outside"):
        measure.window_mean([0.0, 1.0], [1.0, 1.0], 0.5, 1.5)
    with pytest.raises(ValueError, match="empty"):
        measure.window_mean([0.0, 1.0], [1.0, 1.0], 0.5, 0.5)
    with pytest.raises(ValueError, match="samples"):
        measure.window_mean([0.0, 1.0, 2.0], [1.0, 1.0], 0.0, 1.0)


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------
def test_power_scales():
    # 0.6325 V peak EMF behind 50 ohm makes 0 dBm available; 0.3162 V peak on 50 ohm is 0 dBm
    assert measure.available_power_dbm(np.sqrt(0.4)) == pytest.approx(0.0, abs=1e-12)
    assert measure.load_power_dbm(np.sqrt(0.1)) == pytest.approx(0.0, abs=1e-12)


def test_p1db_interpolates_crossing():
    point = measure.p1db([0.0, 5.0, 10.0, 15.0, 20.0], [-2.0, -2.0, -2.4, -3.4, -4.4])
    assert point.pin_dbm == pytest.approx(13.0, abs=1e-12)
    assert point.lower_bound is False


def test_p1db_takes_first_crossing():
    point = measure.p1db([0.0, 4.0, 8.0, 12.0, 16.0], [1.0, 1.0, -0.5, 0.8, -2.0])
    assert point.pin_dbm == pytest.approx(4.0 + 4.0 * (2.0 / 3.0), abs=1e-12)
    exact = measure.p1db([0.0, 4.0, 8.0], [1.0, 0.5, 0.0])
    assert exact.pin_dbm == pytest.approx(8.0, abs=1e-12)


def test_p1db_lower_bound_when_never_compressed():
    point = measure.p1db([0.0, 10.0, 20.0], [-9.8, -9.9, -10.7])
    assert point.pin_dbm == pytest.approx(20.0)
    assert point.lower_bound is True


@pytest.mark.parametrize(
    "pin, gain",
    [
        ([0.0, 10.0], [-2.0]),
        ([0.0, 10.0, 20.0], [-2.0, np.nan, -4.0]),
        ([0.0, 10.0, 10.0], [-2.0, -2.5, -4.0]),
        ([0.0], [-2.0]),
        (None, [-2.0, -3.0]),
        ([0.0, "ten"], [-2.0, -3.0]),
    ],
)
def test_p1db_rejects(pin, gain):
    with pytest.raises(ValueError):
        measure.p1db(pin, gain)


def sweep(pin_dbm, gain_db, periods_per_step, settle_periods, settle_gain_db=-20.0):
    """Power sweep whose settling periods have a different gain."""
    steps = len(pin_dbm)
    time = sample_times(steps * periods_per_step)
    source = np.sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** (np.asarray(pin_dbm) / 10.0))
    gains = []
    for step in range(steps):
        gains += [settle_gain_db] * settle_periods + [gain_db[step]] * (periods_per_step - settle_periods)
    vsrc = carrier(time, per_period(time, np.repeat(source, periods_per_step)))
    vout = 0.5 * vsrc * per_period(time, 10.0 ** (np.asarray(gains) / 20.0)) + 0.6
    return time, vsrc, vout


def test_compression_sweep_known_steps():
    # vout is half the EMF across the matched load, so the gain is that of the stepped ratio
    time, vsrc, vout = sweep([0.0, 10.0, 20.0], [-1.0, -1.5, -2.5], 4, 1)
    pin, gain = measure.compression_sweep(time, vsrc, vout, CARRIER_HZ, 4, 1)
    assert pin == pytest.approx([0.0, 10.0, 20.0], abs=0.01)
    assert gain == pytest.approx([-1.0, -1.5, -2.5], abs=0.01)

    point = measure.compression_point(time, vsrc, vout, CARRIER_HZ, 4, 1)
    assert point.pin_dbm == pytest.approx(15.0, abs=0.02)
    assert point.lower_bound is False


@pytest.mark.parametrize(
    "periods_per_step, settle_periods, message",
    [(4, 3, "fewer than two"), (4, -1, "at least 0"), (4.0, 1, "integer"), (8, 1, "whole steps")],
)
def test_compression_sweep_rejects(periods_per_step, settle_periods, message):
    time, vsrc, vout = sweep([0.0, 10.0, 20.0], [-1.0, -1.5, -2.5], 4, 1)
    with pytest.raises(ValueError, match=message):
        measure.compression_sweep(time, vsrc, vout, CARRIER_HZ, periods_per_step, settle_periods)


def test_compression_sweep_must_start_at_zero():
    time, vsrc, vout = sweep([0.0, 10.0, 20.0], [-1.0, -1.5, -2.5], 4, 1)
    with pytest.raises(ValueError, match="t = 0"):
        measure.compression_sweep(time[20:], vsrc[20:], vout[20:], CARRIER_HZ, 4, 1)


# ------------------------------------------------------------------------------
# Power-down
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_powerdown_least_attenuation(order):
    # ref at -2 dB, then two segments whose highest period sets the figure
    first = [-9.0, -12.0, -12.0] if order == "worst_first" else [-11.0, -10.0, -12.0]
    last = [-12.0, -12.0, -10.0] if order == "worst_first" else [-12.0, -12.0, -8.5]
    gains = [-2.0] * 3 + first + last
    time = sample_times(len(gains))
    vsrc, vout = stepped_gain(time, gains)
    windows = [("ref", *window(0, 2)), ("low", *window(3, 5)), ("high", *window(6, 8))]
    figures = measure.powerdown_figures(time, vsrc, vout, windows, CARRIER_HZ)

    assert list(figures) == ["pd_atten_low_db", "pd_atten_high_db", "pd_atten_min_db"]
    expected_low = 7.0 if order == "worst_first" else 8.0
    expected_high = 8.0 if order == "worst_first" else 6.5
    assert figures["pd_atten_low_db"] == pytest.approx(expected_low, abs=0.01)
    assert figures["pd_atten_high_db"] == pytest.approx(expected_high, abs=0.01)
    assert figures["pd_atten_min_db"] == pytest.approx(min(expected_low, expected_high), abs=0.01)


@pytest.mark.parametrize(
    "windows, message",
    [
        ([("low", *window(3, 5))], "ref"),
        ([("ref", *window(0, 2))], "besides"),
        ([("ref", *window(0, 2)), ("low", *window(3, 5)), ("low", *window(6, 7))], "twice"),
        ([("ref", *window(0, 2)), ("a-b", *window(3, 5))], "plain word"),
        ([("ref", *window(0, 2)), ("low", *window(3, 12))], "outside"),
        ([("ref", *window(0, 2)), ("low", 3 * PERIOD, 4.5 * PERIOD)], "whole carrier periods"),
    ],
)
def test_powerdown_rejects(windows, message):
    time = sample_times(9)
    vsrc, vout = stepped_gain(time, [-2.0] * 3 + [-10.0] * 6)
    with pytest.raises(ValueError, match=message):
        measure.powerdown_figures(time, vsrc, vout, windows, CARRIER_HZ)


# ------------------------------------------------------------------------------
# Static power-down
# ------------------------------------------------------------------------------
def held_levels(supply=3.3, **changes):
    levels = {"supply": supply, "hold": supply}
    levels.update({f"gt{bit}": 0.0 for bit in range(5)})
    levels.update({f"gs{bit}": supply for bit in range(5)})
    levels.update(changes)
    return levels


def through(loss_db, phase_deg=0.0):
    return np.array([10.0 ** (-loss_db / 20.0) * np.exp(1j * np.radians(phase_deg))])


def test_pd_static_known_answer():
    # 2 dB of reference loss, then 9.5 and 10.2 dB in the two cases
    cases = {"high": (through(9.5, -40.0), held_levels()), "off": (through(10.2, 75.0), held_levels())}
    figures = measure.pd_static_figures(through(2.0, -20.0), cases)
    assert list(figures) == ["pd_atten_db", "pd_atten_high_db", "pd_atten_off_db"]
    assert figures["pd_atten_high_db"] == pytest.approx(7.5, abs=1e-6)
    assert figures["pd_atten_off_db"] == pytest.approx(8.2, abs=1e-6)
    assert figures["pd_atten_db"] == pytest.approx(7.5, abs=1e-6)


@pytest.mark.parametrize("losses, lesser", [((9.5, 10.2), 7.5), ((10.2, 9.1), 7.1)])
def test_pd_static_takes_the_lesser_case(losses, lesser):
    cases = {name: (through(loss), held_levels()) for name, loss in zip(("high", "off"), losses)}
    figures = measure.pd_static_figures(through(2.0), cases)
    assert figures["pd_atten_db"] == pytest.approx(lesser, abs=1e-6)


def test_pd_static_takes_the_least_frequency():
    s21 = np.array([10.0 ** (-9.0 / 20.0), 10.0 ** (-9.6 / 20.0)])
    figures = measure.pd_static_figures([0.8, 0.8], {"high": (s21, held_levels())})
    assert figures["pd_atten_high_db"] == pytest.approx(9.0 + 20.0 * np.log10(0.8), abs=1e-6)


@pytest.mark.parametrize(
    "levels, message",
    [
        (held_levels(gt2=0.34), "gt2 at 0.340 V, above 0.330 V"),
        (held_levels(supply=3.6, gt4=0.37), "gt4 at 0.370 V, above 0.360 V"),
        (held_levels(gs0=2.96), "gs0 at 2.960 V, below 2.970 V"),
        (held_levels(hold=1.5), "hold at 1.500 V"),
        (held_levels(supply=0.0), "vddh reads 0 V"),
        ({key: value for key, value in held_levels().items() if key != "gs3"}, "off gs3 is missing"),
        (held_levels(gt1=float("nan")), "finite"),
    ],
)
def test_pd_static_fails_when_the_clamp_did_not_hold(levels, message):
    cases = {"high": (through(9.5), held_levels(gt2=0.32, gs0=2.98)), "off": (through(9.5), levels)}
    with pytest.raises(ValueError, match=message):
        measure.pd_static_figures(through(2.0), cases)


@pytest.mark.parametrize(
    "reference, cases, message",
    [
        (None, {"off": (through(9.5), held_levels())}, "reference S21 is missing"),
        (through(2.0), {}, "no power-down case"),
        (through(2.0), {"off": (np.array([0.0j]), held_levels())}, "zero"),
        (through(2.0), {"off": (np.array([np.nan]), held_levels())}, "NaN"),
        (through(2.0), {"off": (np.array([0.3, 0.3]), held_levels())}, "2 points"),
        (through(2.0), {"a-b": (through(9.5), held_levels())}, "plain word"),
        (through(2.0), {"off": (through(9.5), [3.3] * 12)}, "mapping"),
    ],
)
def test_pd_static_rejects(reference, cases, message):
    with pytest.raises(ValueError, match=message):
        measure.pd_static_figures(reference, cases)

# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------
def sequence_trace(gains, chain_levels):
    time = sample_times(len(gains))
    vsrc, vout = stepped_gain(time, gains)
    vchain = per_period(time, chain_levels) + carrier(time, 0.05, phase=0.3)
    return time, vsrc, vout, vchain


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_sequence_figures(order):
    # settled: code 0 at periods 0-1, code 2 at 2-3, code 4 at 4-5
    error_2, error_4 = (0.12, 0.02) if order == "worst_first" else (0.02, 0.12)
    gains = [-2.0] * 2 + [-2.0 - 0.5 - error_2] * 2 + [-2.0 - 1.0 - error_4] * 6
    chain = [1.2] * 4 + [1.21] * 3 + [1.188] * 3
    shift_small, shift_large = (("a", 0.0, 5 * PERIOD), ("b", 5 * PERIOD, 8 * PERIOD))
    shifts = [shift_large, shift_small] if order == "worst_first" else [shift_small, shift_large]
    time, vsrc, vout, vchain = sequence_trace(gains, chain)

    settled = [(0, *window(0, 1)), (2, *window(2, 3)), (4, *window(4, 5))]
    figures = measure.sequence_figures(time, vsrc, vout, vchain, settled, shifts, CARRIER_HZ)

    margin_2 = 0.2 + 0.0125 * 2 - error_2
    margin_4 = 0.2 + 0.0125 * 4 - error_4
    assert figures["function_margin_db"] == pytest.approx(min(margin_2, margin_4), abs=0.01)
    assert "glitch_dip_db" not in figures
    assert figures["chain_shift_a_mv"] == pytest.approx(10.0, abs=0.01)
    assert figures["chain_shift_b_mv"] == pytest.approx(-22.0, abs=0.01)
    assert figures["chain_shift_mv"] == pytest.approx(22.0, abs=0.01)


def test_sequence_attenuation_sign():
    # code 1 with 0.1 dB more gain than nominal reads 0.15 dB attenuation, an error of 0.1
    time, vsrc, vout, vchain = sequence_trace([-2.0] * 2 + [-2.15] * 2, [1.2] * 4)
    figures = measure.sequence_figures(
        time, vsrc, vout, vchain,
        [(0, *window(0, 1)), (1, *window(2, 3))],
        [("flat", 0.0, 2 * PERIOD)],
        CARRIER_HZ,
    )
    assert figures["function_margin_db"] == pytest.approx(0.2125 - 0.1, abs=0.01)
    assert figures["chain_shift_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize(
    "settled, shifts, message",
    [
        ([(1, *window(2, 3))], [("a", 0.0, PERIOD)], "code 0"),
        ([(0, *window(0, 1))], [("a", 0.0, PERIOD)], "above 0"),
        ([(0, *window(0, 1)), (1, *window(2, 3)), (1, *window(2, 3))], [("a", 0.0, PERIOD)], "two settled"),
        ([(0, *window(0, 1)), (1.5, *window(2, 3))], [("a", 0.0, PERIOD)], "integer"),
        ([(0, *window(0, 1)), (1, *window(2, 3))], [], "no shift"),
        ([(0, *window(0, 1)), (1, *window(2, 3))], [("a", 0.0, 3.5 * PERIOD)], "outside"),
    ],
)
def test_sequence_rejects(settled, shifts, message):
    time, vsrc, vout, vchain = sequence_trace([-2.0] * 2 + [-2.25] * 2, [1.2] * 4)
    with pytest.raises(ValueError, match=message):
        measure.sequence_figures(time, vsrc, vout, vchain, settled, shifts, CARRIER_HZ)


# ------------------------------------------------------------------------------
# Transition
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("lesser", ["from", "to"])
@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_transition_dip(order, lesser):
    # settled codes at periods 0-1 and 2-3, two windows of three periods after them
    gain_from, gain_to = (-5.75, -6.0) if lesser == "from" else (-6.0, -5.75)
    high = max(gain_from, gain_to)
    if order == "worst_first":
        first, last = [high - 0.1, high + 0.06, high - 0.2], [high - 0.2, high + 0.01, high - 0.1]
    else:
        first, last = [high + 0.02, high, high - 0.3], [high - 0.1, high - 0.1, high + 0.08]
    gains = [gain_from] * 2 + [gain_to] * 2 + first + last
    time = sample_times(len(gains))
    vsrc, vout = stepped_gain(time, gains)

    settled = [(15, *window(0, 1)), (16, *window(2, 3))]
    dips = [(15, 16, *window(4, 6)), (15, 16, *window(7, 9))]
    figures = measure.transition_figures(time, vsrc, vout, settled, dips, CARRIER_HZ)

    assert list(figures) == ["glitch_dip_db", "glitch_time_ns", "step_db"]
    worst_dip, worst_period = (0.06, 5) if order == "worst_first" else (0.08, 9)
    assert figures["glitch_dip_db"] == pytest.approx(worst_dip, abs=0.01)
    assert figures["glitch_time_ns"] == pytest.approx(1e9 * (worst_period + 0.5) * PERIOD, rel=1e-9)
    assert figures["step_db"] == pytest.approx(gain_from - gain_to, abs=0.01)


def test_transition_without_a_glitch_reads_below_zero():
    # every period of the window lies between the two settled states
    time = sample_times(7)
    vsrc, vout = stepped_gain(time, [-5.75] * 2 + [-6.0] * 2 + [-5.8, -5.9, -6.0])
    figures = measure.transition_figures(
        time, vsrc, vout, [(15, *window(0, 1)), (16, *window(2, 3))], [(15, 16, *window(4, 6))], CARRIER_HZ
    )
    assert figures["glitch_dip_db"] == pytest.approx(-0.05, abs=0.01)


@pytest.mark.parametrize(
    "settled, dips, message",
    [
        ([(15, *window(0, 1))], [(15, 16, *window(4, 6))], "1 settled windows"),
        ([(15, *window(0, 1)), (15, *window(2, 3))], [(15, 16, *window(4, 6))], "two settled"),
        ([(15, *window(0, 1)), (16, *window(2, 3))], [], "no dip"),
        ([(15, *window(0, 1)), (16, *window(2, 3))], [(15, 17, *window(4, 6))], "code 17"),
        ([(15, *window(0, 1)), (16, *window(2, 3))], [(15, 16, *window(4, 5)), (16, 15, *window(5, 6))],
         "more than one"),
        ([(15, *window(0, 1)), (16, *window(2, 3))], [(15, 15, *window(4, 6))], "both sides"),
        ([(15, *window(0, 1)), (16, *window(2, 3))], [(15, 16, *window(4, 8))], "outside"),
        ([(15, *window(0, 1)), (16, *window(2, 3))], [(15, 16, 4 * PERIOD, 5.5 * PERIOD)], "whole carrier"),
    ],
)
def test_transition_rejects(settled, dips, message):
    time = sample_times(7)
    vsrc, vout = stepped_gain(time, [-5.75] * 2 + [-6.0] * 5)
    with pytest.raises(ValueError, match=message):
        measure.transition_figures(time, vsrc, vout, settled, dips, CARRIER_HZ)


# ------------------------------------------------------------------------------
# Idle
# ------------------------------------------------------------------------------
@pytest.mark.parametrize(
    "levels, worst", [((300e-9, 100e-9, 200e-9), 300.0), ((100e-9, 200e-9, 350e-9), 350.0)]
)
def test_idle_worst_first_and_last(levels, worst):
    time = [0.0, 1e-6, 1.2e-6, 2e-6, 2.2e-6, 3e-6]
    idd = [levels[0], levels[0], levels[1], levels[1], levels[2], levels[2]]
    windows = [("a", 0.0, 1e-6), ("b", 1.2e-6, 2e-6), ("c", 2.2e-6, 3e-6)]
    figures = measure.idle_figures(time, idd, windows)
    assert list(figures) == ["idd_a_na", "idd_b_na", "idd_c_na", "idd_worst_na"]
    assert figures["idd_a_na"] == pytest.approx(1e9 * levels[0])
    assert figures["idd_worst_na"] == pytest.approx(worst)


def test_idle_mean_weights_time():
    # 100 nA for 0.9 us, then a ramp to 1.1 uA over the last 0.1 us
    figures = measure.idle_figures([0.0, 0.9e-6, 1e-6], [100e-9, 100e-9, 1100e-9], [("on", 0.0, 1e-6)])
    assert figures["idd_on_na"] == pytest.approx(150.0)


@pytest.mark.parametrize(
    "idd, windows, message",
    [
        ([1e-7, 1e-7, 1e-7], [], "no idle window"),
        ([1e-7, 1e-7, 1e-7], [("a", 0.0, 3e-6)], "outside"),
        ([1e-7, np.nan, 1e-7], [("a", 0.0, 1e-6)], "NaN"),
        ([1e-7, 1e-7], [("a", 0.0, 1e-6)], "samples"),
        ([1e-7, 1e-7, 1e-7], [("a", 0.0, 1e-6), ("a", 0.5e-6, 1e-6)], "twice"),
    ],
)
def test_idle_rejects(idd, windows, message):
    with pytest.raises(ValueError, match=message):
        measure.idle_figures([0.0, 1e-6, 2e-6], idd, windows)
