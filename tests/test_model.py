import subprocess
from pathlib import Path

import numpy as np
import pytest

from pistune import model

CONDITIONS = ((-0.02, -0.05, -0.04), (0.01, 0.0, 0.02), (0.07, 0.01, 0.005), (-0.01, 0.0, 0.002),
              (0.003, -0.004, 0.001))
KNOWN = model.Coefficients(f0=(19.12, 0.45, 0.03, -0.01), inverse_q=(0.08, -0.04, 0.006),
                           f0_term=(0.02, -0.015), gain=22.0, conditions=CONDITIONS)
GRID = [(temp, vdd) for temp in (-40, 27, 85) for vdd in (1.08, 1.2, 1.32)]


def f0_points(coefficients, grid=GRID):
    codes = np.arange(model.FCODES)
    return [(temp, vdd, codes, coefficients.f0_at(codes, temp, vdd)) for temp, vdd in grid]


def inverse_q_sweeps(coefficients, fcode=23, qcode=17):
    fcodes = np.arange(model.FCODES)
    qcodes = np.arange(model.QCODES)
    return (fcodes, coefficients.inverse_q_at(fcodes, qcode)), (qcodes, coefficients.inverse_q_at(fcode, qcodes))


def test_a_known_code_map_over_temperature_and_supply_is_recovered():
    f0, conditions = model.fit_f0(f0_points(KNOWN))
    assert np.allclose(f0, KNOWN.f0, atol=1e-9)
    assert np.allclose(conditions, KNOWN.conditions, atol=1e-9)
    inverse_q, f0_term = model.fit_inverse_q(*inverse_q_sweeps(KNOWN), fcode=23, qcode=17)
    assert np.allclose(inverse_q, KNOWN.inverse_q, atol=1e-9)
    assert np.allclose(f0_term, KNOWN.f0_term, atol=1e-9)


def test_the_reference_point_holds_no_condition_term():
    codes = np.arange(model.FCODES)
    plain = model.Coefficients(KNOWN.f0, KNOWN.inverse_q, KNOWN.f0_term, KNOWN.gain)
    assert np.allclose(KNOWN.f0_at(codes, 27, 1.2), plain.f0_at(codes))
    assert not np.allclose(KNOWN.f0_at(codes, -40, 1.32), plain.f0_at(codes))


def test_a_measured_map_with_unequal_steps_is_fitted_within_its_tolerance():
    # steps 0.8 to 1.5 %, shorter at the low codes, with a ripple that no cubic follows, and a span
    # that widens when cold and with the supply
    codes = np.arange(model.FCODES)
    points = []
    for temp, vdd in GRID:
        steps = np.linspace(0.008, 0.015, model.FCODES - 1) * (1 - 0.001 * (temp - 27) + 0.3 * (vdd - 1.2))
        steps += 0.0005 * np.sin(codes[1:])
        points.append((temp, vdd, codes, 150e6 * (1 + 0.5 * (vdd - 1.2)) * np.exp(np.concatenate([[0], np.cumsum(steps)]))))
    f0, conditions = model.fit_f0(points)
    fitted = model.Coefficients(f0, (0.1, 0.0, 0.0), (0.0, 0.0), 20.0, conditions)
    for temp, vdd, codes, values in points:
        assert model.largest_error_pct(values, fitted.f0_at(codes, temp, vdd)) < 0.3


def test_sweeps_at_too_few_conditions_cannot_set_the_terms():
    with pytest.raises(model.FitError, match="cannot set every condition term"):
        model.fit_f0(f0_points(KNOWN, [(27, 1.2), (-40, 1.2), (85, 1.2)]))


@pytest.mark.parametrize("curvature", [0.04, -0.04])
def test_unequal_curves_fit_alike_in_either_code_order(curvature):
    curve = model.Coefficients(f0=(19.1, 0.4, curvature, 0.0), inverse_q=(0.1, -0.05, 0.01),
                               f0_term=(0.03, 0.0), gain=20.0, conditions=CONDITIONS)
    points = f0_points(curve)
    ascending, _ = model.fit_f0(points)
    descending, _ = model.fit_f0([(temp, vdd, codes[::-1], f0[::-1]) for temp, vdd, codes, f0 in points])
    assert np.allclose(ascending, descending)
    assert np.allclose(ascending[2], curvature)
    f0_sweep, q_sweep = inverse_q_sweeps(curve)
    forward = model.fit_inverse_q(f0_sweep, q_sweep, fcode=23, qcode=17)
    backward = model.fit_inverse_q(tuple(part[::-1] for part in f0_sweep), tuple(part[::-1] for part in q_sweep),
                                   fcode=23, qcode=17)
    assert np.allclose(forward[0], backward[0])


def test_a_sweep_with_a_missing_code_fails():
    temp, vdd, codes, f0 = f0_points(KNOWN)[0]
    with pytest.raises(model.FitError, match="missing \\[63\\]"):
        model.fit_f0([(temp, vdd, codes[:-1], f0[:-1])] + f0_points(KNOWN)[1:])
    f0_sweep, q_sweep = inverse_q_sweeps(KNOWN)
    with pytest.raises(model.FitError):
        model.fit_inverse_q(f0_sweep, tuple(part[1:] for part in q_sweep), fcode=23, qcode=17)


@pytest.mark.parametrize("garble", ["nan", "negative", "repeated", "text", "ragged"])
def test_a_garbled_sweep_fails(garble):
    temp, vdd, fcodes, f0 = (np.array(part, dtype=object) for part in f0_points(KNOWN)[0])
    if garble == "nan":
        f0[5] = float("nan")
    elif garble == "negative":
        f0[5] = -f0[5]
    elif garble == "repeated":
        fcodes[5] = 4
    elif garble == "text":
        f0[5] = "198.7 MHz"
    else:
        f0 = f0[:-3]
    with pytest.raises(model.FitError):
        model.fit_f0([(-40, 1.08, fcodes, f0)] + f0_points(KNOWN)[1:])


def test_trimmed_codes_out_of_range_fail():
    with pytest.raises(model.FitError):
        model.fit_inverse_q(*inverse_q_sweeps(KNOWN), fcode=64, qcode=17)


def test_a_model_sweep_of_another_length_fails():
    with pytest.raises(model.FitError):
        model.largest_error_pct(np.ones(64), np.ones(63))
    with pytest.raises(model.FitError):
        model.largest_error_pct(np.ones(64), np.full(64, np.nan))


def test_parameters_name_every_coefficient_of_the_model():
    parameters = KNOWN.parameters()
    assert list(parameters)[:7] == ["f0_a0", "f0_a1", "f0_a2", "f0_a3", "f0_t0", "f0_t1", "f0_t2"]
    assert list(parameters)[-6:] == ["q_b0", "q_b1", "q_b2", "q_d1", "q_d2", "gain"]
    assert len(parameters) == 4 + 3 * 5 + 3 + 2 + 1
    text = (Path(__file__).resolve().parent.parent / "model" / "pistune_bq.va").read_text()
    assert all(f"parameter real {name} " in text for name in parameters)


def test_parameters_give_back_the_coefficients():
    assert model.Coefficients.from_parameters(KNOWN.parameters()) == KNOWN
    broken = KNOWN.parameters()
    del broken["f0_ts2"]
    with pytest.raises(model.FitError):
        model.Coefficients.from_parameters(broken)


def test_a_written_library_reads_back(tmp_path):
    path = tmp_path / "cards.lib"
    other = model.Coefficients(KNOWN.f0, KNOWN.inverse_q, KNOWN.f0_term, 15.0)
    model.write_library(path, {"tt": KNOWN, "ff": other}, ["a comment", ""])
    cards = model.read_library(path)
    assert list(cards) == ["tt", "ff"]
    assert np.allclose(cards["tt"].parameters()["f0_ss1"], KNOWN.parameters()["f0_ss1"])
    assert cards["ff"].gain == 15.0


@pytest.mark.parametrize("garble", ["unknown", "missing", "model", "empty", "pair", "name"])
def test_a_garbled_library_fails(tmp_path, garble):
    path = tmp_path / "cards.lib"
    model.write_library(path, {"tt": KNOWN}, ["cards"])
    text = path.read_text()
    if garble == "unknown":
        text = text.replace(".endl tt", ".endl tt\n.param x=1")
    elif garble == "missing":
        text = text.replace("+ gain=22\n", "")
    elif garble == "model":
        text = text.replace("pistune_bq\n", "other_bq\n")
    elif garble == "empty":
        text = "* no cards\n"
    elif garble == "pair":
        text = text.replace("+ gain=22", "+ gain 22")
    else:
        text = text.replace("+ gain=22", "+ gain=22\n+ f0_t9=0.1")
    path.write_text(text)
    with pytest.raises(model.FitError):
        model.read_library(path)


def test_the_shipped_library_holds_a_card_for_every_process():
    assert set(model.read_library()) == {"tt", "ss", "ff"}


def test_a_card_of_the_shipped_library_gives_the_f0_of_its_equation_in_ngspice(tmp_path):
    # the library as a user loads it, at a code, supply and temperature away from the reference
    root = Path(__file__).resolve().parent.parent
    osdi = tmp_path / "pistune_bq.osdi"
    subprocess.run(["openvaf", str(root / "model" / "pistune_bq.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    (tmp_path / ".spiceinit").write_text(f"osdi '{osdi}'\n")
    fcode, qcode, vdd, temp = 50, 9, 1.32, -40
    pins = " ".join("vdd" if (code >> bit) & 1 else "0"
                    for code, bits in ((fcode, 6), (qcode, 5)) for bit in reversed(range(bits)))
    (tmp_path / "card.sp").write_text(f"""* card
.lib {root / 'model' / 'pistune_bq.lib'} ss
.temp {temp}
vdd vdd 0 {vdd}
vref vref 0 0.6
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac 0.5 180
n1 vdd 0 vref inp inn p n {pins} {model.CARD}
.control
ac lin 20001 50meg 500meg
let h = vm(p, n)
wrdata response.txt h
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "card.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0 and (tmp_path / "response.txt").is_file(), result.stdout + result.stderr
    data = np.loadtxt(tmp_path / "response.txt")
    peak = data[np.argmax(data[:, 1]), 0]
    expected = model.read_library()["ss"].f0_at(fcode, temp, vdd)
    assert abs(peak / expected - 1) < 1e-3
