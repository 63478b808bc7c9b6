import pytest

from fake_tester import FakeTester
from pistune import bench, trim
from pistune.response import MeasurementError


def narrow(inverse_q):
    # f0 = 200 MHz and 1/Q = a - b * qcode at every f0 code
    return FakeTester(f0_base=200e6, ratio=1.0, a=inverse_q + 0.01 * 5, b=0.01)


def refused(*args):
    raise trim.TrimError("phase slope at the peak does not settle the sign of Q")


@pytest.mark.parametrize("inverse_q", [1 / 1500, -1 / 1500])
def test_resonance_narrow_sweeps_where_the_trim_refuses(monkeypatch, inverse_q):
    monkeypatch.setattr(trim, "characterize", refused)
    found = bench.resonance(narrow(inverse_q), 10, 5, 203e6)
    assert found.f0 == pytest.approx(200e6, rel=1e-5)
    assert 1 / found.q == pytest.approx(inverse_q, rel=0.05)


def test_resonance_takes_the_trim_sweeps_when_they_suffice():
    tester = narrow(0.1)
    found = bench.resonance(tester, 10, 5, 201e6)
    assert 1 / found.q == pytest.approx(0.1, rel=0.01)
    assert len(tester.calls) == 1


def test_resonance_fails_on_a_garbled_response(monkeypatch):
    monkeypatch.setattr(trim, "characterize", refused)
    tester = narrow(1 / 1500)
    tester.garble = "nan"
    with pytest.raises(MeasurementError):
        bench.resonance(tester, 10, 5, 200.5e6)


def test_resonance_fails_when_the_peak_is_far_from_the_guess(monkeypatch):
    monkeypatch.setattr(trim, "characterize", refused)
    with pytest.raises(MeasurementError):
        bench.resonance(narrow(1 / 1500), 10, 5, 240e6)
