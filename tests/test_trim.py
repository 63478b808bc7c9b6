import numpy as np
import pytest

import fake_tester
from pistune import trim
from pistune.trim import TrimError


def run(tester, **options):
    lines = []
    fcode = trim.START_FCODE if tester.start_fcode is None else tester.start_fcode
    return trim.trim(tester, fcode, report=lines.append, **options), lines


def assert_trimmed(result, tester):
    assert 197e6 <= result.f0 <= 203e6
    assert 8 <= result.q <= 12
    assert result.passes <= trim.MAX_PASSES
    assert result.f0 == pytest.approx(tester.f0(result.fcode, result.qcode), rel=0.005)
    assert 1 / result.q == pytest.approx(tester.inverse_q(result.fcode, result.qcode), rel=0.02)


def test_nominal():
    tester = fake_tester.load("nominal")
    result, lines = run(tester)
    assert_trimmed(result, tester)
    assert len(lines) == result.passes
    assert lines[-1].startswith(f"pass {result.passes}: fcode {result.fcode} qcode {result.qcode}")

    # codes from 20 up are unstable, and the climb must stop one code above the target
    assert max(qcode for _, qcode in tester.calls) <= result.qcode + 1


# tester time: a search that measured both neighbours of every code it chose took 26 to 30
# sweeps on these dies
@pytest.mark.parametrize("name", ["nominal", "far_below", "far_above", "coupled"])
def test_sweep_count_is_bounded(name):
    tester = fake_tester.load(name)
    result, lines = run(tester)
    assert_trimmed(result, tester)
    assert result.sweeps == len(tester.calls) <= 10
    assert lines[-1].endswith(f"after {result.sweeps} sweeps")


@pytest.mark.parametrize("name", ["far_below", "far_above"])
def test_peak_outside_fine_window(name):
    tester = fake_tester.load(name)
    start = tester.f0(tester.start_fcode, 0)
    assert not 100e6 <= start <= 300e6
    result, _ = run(tester)
    assert_trimmed(result, tester)


def test_coupled_codes_converge():
    tester = fake_tester.load("coupled")
    result, _ = run(tester)
    assert_trimmed(result, tester)


def test_coupled_codes_alternate_without_hysteresis(monkeypatch):
    monkeypatch.setattr(trim, "HYSTERESIS", 0.0)
    with pytest.raises(TrimError, match="no convergence"):
        run(fake_tester.load("coupled"))


def test_jumping_f0_fails():
    with pytest.raises(TrimError, match="fcode"):
        run(fake_tester.load("jumping"))


def test_negative_b_fails():
    with pytest.raises(TrimError, match="Q -10.00"):
        run(fake_tester.load("negative_b"))


def test_truncated_fine_sweep_fails():
    with pytest.raises(TrimError, match="upper band edge above the sweep"):
        run(fake_tester.load("low_q"))


def test_peak_outside_coarse_sweep_fails():
    with pytest.raises(TrimError, match="end of the sweep"):
        run(fake_tester.load("out_of_band"))


def test_q_out_of_reach_fails():
    tester = fake_tester.load("q_out_of_reach")
    assert 1 / tester.inverse_q(0, 31) == pytest.approx(6.2, rel=0.001)
    with pytest.raises(TrimError, match=r"Q 6\.20 at fcode \d+, qcode 31"):
        run(tester)


@pytest.mark.parametrize("garble", ["none", "short", "nan", "step"])
def test_missing_or_garbled_response_fails(garble):
    with pytest.raises(TrimError, match="fcode"):
        run(fake_tester.load("nominal", garble=garble))


@pytest.mark.parametrize("inverse_q", [-0.1, 0.0])
def test_growing_or_steady_ringing_fails(inverse_q):
    with pytest.raises(TrimError, match="does not decay"):
        run(fake_tester.load("nominal", step_inverse_q=inverse_q))


def test_ringing_ratio():
    time = np.linspace(0, 100e-9, 2001)
    ringing = np.sin(2 * np.pi * 200e6 * time)
    assert trim.ringing_ratio(time, np.exp(-time / 16e-9) * ringing) < 0.05
    assert trim.ringing_ratio(time, ringing) == pytest.approx(1, rel=0.05)
    assert trim.ringing_ratio(time, np.exp(time / 16e-9) * ringing) > 10
    with pytest.raises(ValueError):
        trim.ringing_ratio(time, np.zeros_like(time))


def test_main_prints_figures(capsys):
    assert trim.main([], lambda: fake_tester.load("nominal")) == 0
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    assert list(figures) == ["f0_mhz", "q", "f0_code", "q_code", "passes", "sweeps"]
    assert 197 <= float(figures["f0_mhz"]) <= 203
    assert 8 <= float(figures["q"]) <= 12
    assert captured.err.startswith("pass 1:")


def test_main_reports_failure(capsys):
    assert trim.main(["--fcode", "20"], lambda: fake_tester.load("q_out_of_reach")) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "trim failed" in captured.err and "qcode 31" in captured.err
