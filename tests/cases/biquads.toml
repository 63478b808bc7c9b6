# analytic bandpass biquads, h(s) = gain * s * w0 / q / (s^2 + s * w0 / q + w0^2)

# responses for measure, swept linearly over +-50 % around 1.017 * f0
[[measure]]
f0 = 200e6
q = 10.0
gain = 1.0

[[measure]]
f0 = 173.2e6
q = 3.7
gain = 0.35

[[measure]]
f0 = 211e6
q = 24.0
gain = -2.0

[[measure]]
f0 = 88e6
q = 2.0
gain = 1.0

[[measure]]
f0 = 200e6
q = -10.0
gain = 1.0

# fake testers for trim
# f0 = f0_base * ratio ** fcode * (1 + coupling * qcode)
# 1 / q = a - b * qcode + c * fcode
# Q codes above 19 are unstable in the nominal case.
[trim.nominal]
f0_base = 120e6
ratio = 1.013
coupling = 0.0039
a = 0.3
b = 0.015
gain = 0.8

# peak at the start code below and above the fine window around 200 MHz
[trim.far_below]
start_fcode = 0
f0_base = 95e6
ratio = 1.013
coupling = 0.0039
a = 0.25
b = 0.012

[trim.far_above]
start_fcode = 63
f0_base = 141.8e6   # 320 MHz at code 63
ratio = 1.013
coupling = 0.0039
a = 0.25
b = 0.012

# Nearest-code picking alternates between (39, 13) and (40, 14) here,
# because each code sits 0.4 and 0.6 of a step from the target.
[trim.coupled]
f0_base = 114.13e6
ratio = 1.013
coupling = 0.0039
a = 0.1192
b = 0.012
c = 0.0036

# f0 jumps about by 5 % rms from one sweep to the next
[trim.jumping]
f0_base = 120e6
ratio = 1.013
coupling = 0.0039
a = 0.3
b = 0.015
jitter = 0.05

# right half-plane poles, Q reads 10 by magnitude
[trim.negative_b]
f0_base = 120e6
ratio = 1.013
a = -0.1
b = 0.0

# Q below 1, so the upper band edge falls outside the fine sweep
[trim.low_q]
f0_base = 120e6
ratio = 1.013
a = 1.2
b = 0.005

# the highest Q code gives Q 6.2
[trim.q_out_of_reach]
f0_base = 120e6
ratio = 1.013
coupling = 0.0039
a = 0.4713
b = 0.01

# peak above the coarse sweep
[trim.out_of_band]
f0_base = 1.2e9
ratio = 1.013
a = 0.3
b = 0.015
