import math
import tomllib
from pathlib import Path

import numpy as np

CASES = tomllib.loads((Path(__file__).parent / "cases" / "biquads.toml").read_text())


def biquad(freqs, f0, inverse_q, gain=1.0):
    s = 2j * math.pi * np.asarray(freqs, dtype=float)
    omega = 2 * math.pi * f0
    return gain * s * omega * inverse_q / (s * s + s * omega * inverse_q + omega * omega)


class FakeTester:
    def __init__(self, f0_base, ratio, a, b, coupling=0.0, c=0.0, gain=1.0, jitter=0.0,
                 garble=None, step_inverse_q=None, start_fcode=None):
        self.f0_base = f0_base
        self.ratio = ratio
        self.a = a
        self.b = b
        self.coupling = coupling
        self.c = c
        self.gain = gain
        self.jitter = jitter
        self.random = np.random.default_rng(1)
        self.garble = garble
        self.step_inverse_q = step_inverse_q
        self.start_fcode = start_fcode
        self.calls = []

    def f0(self, fcode, qcode):
        return self.f0_base * self.ratio ** fcode * (1 + self.coupling * qcode)

    def inverse_q(self, fcode, qcode):
        return self.a - self.b * qcode + self.c * fcode

    def _check(self, fcode, qcode):
        assert isinstance(fcode, int) and 0 <= fcode < 64, fcode
        assert isinstance(qcode, int) and 0 <= qcode < 32, qcode

    def response(self, fcode, qcode, freqs):
        self._check(fcode, qcode)
        scale = 1 + self.jitter * self.random.standard_normal()
        self.calls.append((fcode, qcode))
        h = biquad(freqs, self.f0(fcode, qcode) * scale, self.inverse_q(fcode, qcode), self.gain)

        if self.garble == "none":
            return None
        if self.garble == "short":
            return h[:-1]
        if self.garble == "nan":
            h[len(h) // 2] = np.nan
        return h

    def step(self, fcode, qcode):
        self._check(fcode, qcode)
        if self.garble == "step":
            return None

        # ringing of the biquad after a 10 mV input step
        inverse_q = self.inverse_q(fcode, qcode)
        if self.step_inverse_q is not None:
            inverse_q = self.step_inverse_q
        omega = 2 * math.pi * self.f0(fcode, qcode)
        damped = omega * math.sqrt(1 - inverse_q ** 2 / 4)
        time = np.linspace(0, 100e-9, 2001)
        voltage = 0.01 * self.gain * np.exp(-omega * inverse_q / 2 * time) * np.sin(damped * time)
        return time, voltage


def load(name, **changes):
    return FakeTester(**(CASES["trim"][name] | changes))
