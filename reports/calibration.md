# NBTI calibration

The table below is the output of `build/cmake/duty-corner calibrate`, run on 2026-12-19 from the repository root. It wrote models/nbti_calibrated.toml. The unit test NbtiCalibrated.ReadBackReproducesBothShifts reads that file back and reproduces both shifts to 1e-6 relative, and the recomputed increase to 1e-6 of (36.98 - 22.56) / 22.56.

Calibration by `duty-corner calibrate --model models/nbti_rd.toml --out models/nbti_calibrated.toml` after 1 Gauss-Newton iterations.

| Figure | Value |
|---|---|
| scale (shift at 1000 s and 25 C) | 22.560000 mV |
| Ea | 0.303324 eV |
| 25 C, 1000 s: target 22.56 mV | reproduced 22.560000 mV, residual +1.57e-16, stage 4, equivalent time 1000 s |
| 125 C, 1000 s: target 36.98 mV | reproduced 36.980000 mV, residual +0.00e+00, stage 4, equivalent time 19398.4 s |
| relative increase, recomputed from the reproduced shifts | 63.92 % |
| relative increase, as stated in Section IV (printed, not gated) | 34 % |

Stage boundaries t1, t2, t3 = 1e-06, 0.001, 1 s: the calibration points and every mission lie in the H2-diffusion (t^1/6) stage, as Section IV reads its long-time data.
No recovery credit is given, so every shift is the reaction-diffusion upper bound for its duty.
Field factor 1: the curve is applied unchanged at the mission's stress voltage, because no cited E0 and oxide thicknesses are given.

The Ea found here, 0.3033 eV, follows from the two shifts alone once both lie in the t^1/6 stage: the 125 C point must age (36.98 / 22.56)^6 = 19.40 times faster than the 25 C point.
