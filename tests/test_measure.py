import math

import numpy as np
import pytest

from pistune import measure

TIME = np.arange(0, 400e-9, 50e-12)


def test_tones_known_amplitudes():
    wave = 0.3 * np.sin(2 * math.pi * 100e6 * TIME) + 0.02 * np.cos(2 * math.pi * 400e6 * TIME + 1) + 0.5
    low, middle, high = measure.tone_amplitudes(TIME, wave, [100e6, 200e6, 400e6], 100e-9, 300e-9)
    assert low == pytest.approx(0.3, rel=1e-3)
    assert middle == pytest.approx(0, abs=1e-6)
    assert high == pytest.approx(0.02, rel=1e-3)


def test_tones_garbled():
    wave = np.sin(TIME)
    wave[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitudes(TIME, wave, [1e8], 0, 3e-7)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitudes(TIME, wave[:-1], [1e8], 0, 3e-7)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitudes(TIME, np.sin(TIME), [1e8], 1e-6, 2e-6)


def test_settle_rising_and_falling():
    rising = 1 - np.exp(-TIME / 20e-9)
    falling = 1 + np.exp(-TIME / 40e-9)
    # exp(-t/tau) = 0.01 at t = 4.6 tau
    assert measure.settle_time(TIME, rising, 1.0, 0.01) == pytest.approx(92.1e-9, abs=0.1e-9)
    assert measure.settle_time(TIME, falling, 1.0, 0.01) == pytest.approx(184.2e-9, abs=0.1e-9)


def test_settle_never_arrives():
    with pytest.raises(measure.MeasureError):
        measure.settle_time(TIME, 0.5 * (1 - np.exp(-TIME / 20e-9)), 1.0, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(TIME, np.full(1, 1.0), 1.0, 0.01)


def test_envelope_fall_known_decay():
    # the window peaks sit 330 ns apart
    ringing = np.exp(-TIME / 100e-9) * np.sin(2 * math.pi * 200e6 * TIME)
    fall = measure.envelope_fall_db(TIME, ringing, (20e-9, 70e-9), (350e-9, 399e-9))
    assert fall == pytest.approx(20 * math.log10(math.e) * 330e-9 / 100e-9, abs=0.3)


def test_envelope_growing_is_negative():
    growing = np.exp(TIME / 100e-9) * np.sin(2 * math.pi * 200e6 * TIME)
    assert measure.envelope_fall_db(TIME, growing, (20e-9, 70e-9), (350e-9, 399e-9)) < -20


def test_level_at_im3():
    # IM3 at -30 dBc: 5 dB less tone brings it to -40 dBc
    assert measure.level_at_im3(0.1, 0.1 * 10 ** (-30 / 20)) == pytest.approx(0.1 * 10 ** (-5 / 20))
    assert measure.level_at_im3(0.1, 0.1 * 10 ** (-50 / 20)) == pytest.approx(0.1 * 10 ** (5 / 20))
    with pytest.raises(measure.MeasureError):
        measure.level_at_im3(0.1, 0.0)


def test_tone_phasors_known_phase():
    wave = 0.2 * np.cos(2 * math.pi * 197e6 * TIME + 0.5) + 0.01 * np.sin(2 * math.pi * 203e6 * TIME)
    low, high = measure.tone_phasors(TIME, wave, [197e6, 203e6], 0, 399e-9)
    assert low == pytest.approx(0.2 * np.exp(0.5j), abs=1e-6)
    # sin is cos delayed by a quarter period
    assert high == pytest.approx(-0.01j, abs=1e-6)


def test_level_between_in_either_order():
    # IM3 rises 2 dB a dB: -46 dBc at 10 mV and -34 dBc at 20 mV put -40 dBc at 10 mV + 3 dB
    quiet = (0.01, 0.01 * 10 ** (-46 / 20))
    loud = (0.02, 0.02 * 10 ** (-34 / 20))
    expected = 10 ** ((20 * math.log10(0.01) + 3 * 20 * math.log10(2) / 6) / 20)
    assert measure.level_between(quiet, loud) == pytest.approx(expected)
    assert measure.level_between(loud, quiet) == pytest.approx(expected)


def test_level_between_needs_a_bracket():
    with pytest.raises(measure.MeasureError):
        measure.level_between((0.01, 0.01 * 10 ** (-46 / 20)), (0.012, 0.012 * 10 ** (-43 / 20)))
    with pytest.raises(measure.MeasureError):
        measure.level_between((0.01, 0.0), (0.02, 1e-4))


def test_conductance_terms_known_polynomial():
    volts = np.linspace(-0.24, 0.24, 49)
    amps = 2e-3 * volts - 5e-4 * volts ** 2 + 3e-4 * volts ** 3 + 1e-5 * volts ** 5
    g1, g2, g3 = measure.conductance_terms(volts, amps)
    assert g1 == pytest.approx(2e-3, rel=1e-6)
    assert g2 == pytest.approx(-5e-4, rel=1e-6)
    assert g3 == pytest.approx(3e-4, rel=1e-6)


def test_conductance_terms_refuses_bad_sweeps():
    volts = np.linspace(0.01, 0.24, 24)
    with pytest.raises(measure.MeasureError):
        measure.conductance_terms(volts, volts)
    with pytest.raises(measure.MeasureError):
        measure.conductance_terms(np.linspace(-0.2, 0.2, 5), np.zeros(5))
    garbled = np.linspace(-0.2, 0.2, 21)
    current = garbled.copy()
    current[3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.conductance_terms(garbled, current)


def test_modulation_index_of_known_am():
    # a 200 MHz carrier whose amplitude swings 3 % at 2 MHz
    window = np.arange(0, 1e-6, 50e-12)
    wave = (1 + 0.03 * np.cos(2 * math.pi * 2e6 * window)) * np.cos(2 * math.pi * 200e6 * window)
    lower, carrier, upper = measure.tone_phasors(window, wave, [198e6, 200e6, 202e6], 0, 0.5e-6)
    assert measure.modulation_index(carrier, lower, upper) == pytest.approx(0.03, rel=1e-3)
    assert measure.modulation_index(carrier, upper, lower) == pytest.approx(0.03, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.modulation_index(0, lower, upper)


def test_code_steps_known_ratios():
    f0 = 100e6 * np.cumprod([1, 1.01, 1.02, 1.015])
    assert measure.code_steps_pct(f0) == pytest.approx([1.0, 2.0, 1.5])


def test_code_steps_sign_follows_code_order():
    steps = measure.code_steps_pct([200e6, 198e6, 202e6])
    assert steps[0] == pytest.approx(-1.0)
    assert steps[1] == pytest.approx(100 * (202 / 198 - 1))
    assert min(steps) < 0 < max(steps)


def test_code_steps_refuses_bad_sweeps():
    for bad in ([200e6], [200e6, np.nan, 202e6], [200e6, 0, 202e6], [[1e8, 2e8]], ["a", "b"]):
        with pytest.raises(measure.MeasureError):
            measure.code_steps_pct(bad)
