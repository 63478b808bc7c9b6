import math

import numpy as np
import pytest

from fake_tester import CASES, biquad
from pistune.response import MeasurementError, measure, peak


def band_edges(f0, q):
    center = math.sqrt(1 + 1 / (4 * q * q))
    return f0 * (center - 1 / (2 * abs(q))), f0 * (center + 1 / (2 * abs(q)))


def fine_sweep(f0):
    return np.linspace(0.5 * 1.017 * f0, 1.5 * 1.017 * f0, 201)


@pytest.mark.parametrize("case", CASES["measure"], ids=lambda case: f"{case['f0'] / 1e6:g}MHz-q{case['q']:g}")
def test_known_resonance(case):
    freqs = fine_sweep(case["f0"])
    result = measure(freqs, biquad(freqs, case["f0"], 1 / case["q"], case["gain"]))

    f_low, f_high = band_edges(case["f0"], case["q"])
    assert result.f0 == pytest.approx(case["f0"], rel=0.005)
    assert result.q == pytest.approx(case["q"], rel=0.02)
    assert result.f_low == pytest.approx(f_low, rel=0.005)
    assert result.f_high == pytest.approx(f_high, rel=0.005)
    assert result.gain == pytest.approx(abs(case["gain"]), rel=0.01)


def test_negative_b_reads_negative_q():
    freqs = fine_sweep(200e6)
    stable = biquad(freqs, 200e6, 0.1)
    unstable = biquad(freqs, 200e6, -0.1)
    assert np.allclose(np.abs(stable), np.abs(unstable))

    assert measure(freqs, stable).q == pytest.approx(10, rel=0.02)
    assert measure(freqs, unstable).q == pytest.approx(-10, rel=0.02)


def test_unequal_band_edges_in_both_orders():
    # Q 2 puts the lower edge 43.8 MHz and the upper edge 56.2 MHz from the peak
    f0, q = 200e6, 2.0
    freqs = np.linspace(100e6, 300e6, 201)
    f_low, f_high = band_edges(f0, q)

    # mirrored about f0, conjugated to keep the phase falling
    responses = {
        "plain": (biquad(freqs, f0, 1 / q), f_low, f_high),
        "mirrored": (np.conj(biquad(2 * f0 - freqs, f0, 1 / q)), 2 * f0 - f_high, 2 * f0 - f_low),
    }
    for h, expected_low, expected_high in responses.values():
        result = measure(freqs, h)
        assert result.f_low < result.f0 < result.f_high
        assert result.f_low == pytest.approx(expected_low, rel=0.002)
        assert result.f_high == pytest.approx(expected_high, rel=0.002)
        assert result.f0 == pytest.approx(f0, rel=0.005)
        assert result.q == pytest.approx(q, rel=0.02)

    plain, mirrored = (measure(freqs, h) for h, _, _ in responses.values())
    assert plain.f0 - plain.f_low < plain.f_high - plain.f0
    assert mirrored.f0 - mirrored.f_low > mirrored.f_high - mirrored.f0


@pytest.mark.parametrize("start, stop, edge", [(0.97, 1.5, "lower"), (0.5, 1.03, "upper")])
def test_truncated_sweep_fails(start, stop, edge):
    freqs = np.linspace(start * 200e6, stop * 200e6, 201)
    with pytest.raises(MeasurementError, match=f"{edge} band edge"):
        measure(freqs, biquad(freqs, 200e6, 0.1))


@pytest.mark.parametrize("start, stop", [(50e6, 150e6), (260e6, 400e6)])
def test_peak_at_sweep_end_fails(start, stop):
    freqs = np.linspace(start, stop, 201)
    h = biquad(freqs, 200e6, 0.1)
    with pytest.raises(MeasurementError, match="end of the sweep"):
        measure(freqs, h)
    with pytest.raises(MeasurementError, match="end of the sweep"):
        peak(freqs, h)


def test_no_clear_peak_fails():
    freqs = np.linspace(100e6, 300e6, 201)
    h = 1 + 0.1 * np.exp(-((freqs - 200e6) / 30e6) ** 2)
    with pytest.raises(MeasurementError, match="no clear peak"):
        measure(freqs, h)
    with pytest.raises(MeasurementError, match="no clear peak"):
        peak(freqs, h)


def test_zero_response_fails():
    freqs = np.linspace(100e6, 300e6, 201)
    with pytest.raises(MeasurementError, match="zero"):
        measure(freqs, np.zeros(201))


def test_coarse_peak():
    freqs = np.geomspace(50e6, 1e9, 40)
    frequency, gain = peak(freqs, biquad(freqs, 187e6, 0.1, 0.7))
    assert frequency == pytest.approx(187e6, rel=0.02)
    assert gain == pytest.approx(0.7, rel=0.2)


def garbled():
    freqs = np.linspace(100e6, 300e6, 201)
    h = biquad(freqs, 200e6, 0.1)
    with_nan = h.copy()
    with_nan[50] = np.nan
    with_inf = h.copy()
    with_inf[150] = np.inf
    unsorted = freqs.copy()
    unsorted[[10, 11]] = unsorted[[11, 10]]
    return {
        "none": (freqs, None),
        "nan": (freqs, with_nan),
        "inf": (freqs, with_inf),
        "empty": (np.array([]), np.array([])),
        "short": (freqs, h[:-1]),
        "unsorted": (unsorted, h),
        "reversed": (freqs[::-1], h[::-1]),
        "too few": (freqs[99:102], h[99:102]),
        "text": (freqs, "garbage"),
        "two-dimensional": (freqs, np.stack([h, h])),
    }


@pytest.mark.parametrize("name", garbled())
def test_garbled_data_fails(name):
    freqs, h = garbled()[name]
    with pytest.raises(MeasurementError):
        measure(freqs, h)
