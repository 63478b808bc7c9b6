from pathlib import Path

import numpy as np
import pytest

from pistune import model

KNOWN = model.Coefficients(f0=(19.12, 0.45, 0.03, -0.01), inverse_q=(0.08, -0.04, 0.006),
                           f0_term=(0.02, -0.015), gain=22.0)


def sweeps(coefficients, fcode=23, qcode=17):
    fcodes = np.arange(model.FCODES)
    qcodes = np.arange(model.QCODES)
    f0_sweep = (fcodes, coefficients.f0_at(fcodes), coefficients.inverse_q_at(fcodes, qcode))
    q_sweep = (qcodes, coefficients.inverse_q_at(fcode, qcodes))
    return f0_sweep, q_sweep


def test_a_known_code_map_is_recovered():
    fitted = model.fit(*sweeps(KNOWN), fcode=23, qcode=17, gain=22.0)
    assert np.allclose(fitted.f0, KNOWN.f0, atol=1e-9)
    assert np.allclose(fitted.inverse_q, KNOWN.inverse_q, atol=1e-9)
    assert np.allclose(fitted.f0_term, KNOWN.f0_term, atol=1e-9)
    codes = np.arange(model.FCODES)
    assert model.largest_error_pct(KNOWN.f0_at(codes), fitted.f0_at(codes)) < 1e-6


def test_a_measured_map_with_unequal_steps_is_fitted_within_its_tolerance():
    # steps 0.8 to 1.5 %, shorter at the low codes, with a ripple that no cubic follows
    codes = np.arange(model.FCODES)
    steps = np.linspace(0.008, 0.015, model.FCODES - 1) + 0.0005 * np.sin(codes[1:])
    f0 = 150e6 * np.exp(np.concatenate([[0], np.cumsum(steps)]))
    inverse_q = 0.1 - 0.002 * (codes - 23)
    q_sweep = (np.arange(model.QCODES), 0.1 - 0.004 * (np.arange(model.QCODES) - 17))
    fitted = model.fit((codes, f0, inverse_q), q_sweep, fcode=23, qcode=17, gain=20.0)
    assert model.largest_error_pct(f0, fitted.f0_at(codes)) < 0.3


@pytest.mark.parametrize("curvature", [0.04, -0.04])
def test_unequal_curves_fit_alike_in_either_code_order(curvature):
    curve = model.Coefficients(f0=(19.1, 0.4, curvature, 0.0), inverse_q=(0.1, -0.05, 0.01),
                               f0_term=(0.03, 0.0), gain=20.0)
    f0_sweep, q_sweep = sweeps(curve)
    ascending = model.fit(f0_sweep, q_sweep, fcode=23, qcode=17, gain=20.0)
    descending = model.fit(tuple(part[::-1] for part in f0_sweep), tuple(part[::-1] for part in q_sweep),
                           fcode=23, qcode=17, gain=20.0)
    assert np.allclose(ascending.f0, descending.f0)
    assert np.allclose(ascending.inverse_q, descending.inverse_q)
    assert np.allclose(ascending.f0[2], curvature)


def test_a_sweep_with_a_missing_code_fails():
    f0_sweep, q_sweep = sweeps(KNOWN)
    short = tuple(part[:-1] for part in f0_sweep)
    with pytest.raises(model.FitError, match="missing \\[63\\]"):
        model.fit(short, q_sweep, fcode=23, qcode=17, gain=22.0)
    with pytest.raises(model.FitError):
        model.fit(f0_sweep, tuple(part[1:] for part in q_sweep), fcode=23, qcode=17, gain=22.0)


@pytest.mark.parametrize("garble", ["nan", "negative", "repeated", "text", "ragged"])
def test_a_garbled_sweep_fails(garble):
    fcodes, f0, inverse_q = (np.array(part, dtype=object) for part in sweeps(KNOWN)[0])
    if garble == "nan":
        f0[5] = float("nan")
    elif garble == "negative":
        f0[5] = -f0[5]
    elif garble == "repeated":
        fcodes[5] = 4
    elif garble == "text":
        f0[5] = "198.7 MHz"
    else:
        inverse_q = inverse_q[:-3]
    with pytest.raises(model.FitError):
        model.fit((fcodes, f0, inverse_q), sweeps(KNOWN)[1], fcode=23, qcode=17, gain=22.0)


def test_a_model_sweep_of_another_length_fails():
    with pytest.raises(model.FitError):
        model.largest_error_pct(np.ones(64), np.ones(63))
    with pytest.raises(model.FitError):
        model.largest_error_pct(np.ones(64), np.full(64, np.nan))


def test_parameters_name_every_coefficient_of_the_model():
    parameters = KNOWN.parameters()
    assert list(parameters) == ["f0_a0", "f0_a1", "f0_a2", "f0_a3", "q_b0", "q_b1", "q_b2",
                                "q_d1", "q_d2", "gain"]
    text = (Path(__file__).resolve().parent.parent / "model" / "pistune_bq.va").read_text()
    assert all(f"parameter real {name} " in text for name in parameters)


def test_parameters_give_back_the_coefficients():
    assert model.Coefficients.from_parameters(KNOWN.parameters()) == KNOWN
    broken = KNOWN.parameters()
    del broken["q_d2"]
    with pytest.raises(model.FitError):
        model.Coefficients.from_parameters(broken)
