# DC-walk residual bench failed in CI

The residual bench that walks the SAR from one DC point at trim code 16 and decides only the trials near the balance in transient ran in CI of commit 32f41c5 and failed the residual row on 3 of 62 runs. At fast_hot sample 16 its DC point read 67.7 nA, so the walk predicted every trial far from the balance, kept every bit without a transient decision and read −91.8 nA; the sf crossing showed the same at 168.8 nA. At tt sample 1 the DC point was right, but the transient's own operating point started with X at 0.91 V, in the second state of vi_amp, and the residual read 509.8 nA. It also took 218 s a seed under full load, against the 95 s the CI budget allows.

CI runs the full transient calibration bench of the first landing again, which ramps the supply from zero and needs no operating point. The walk is kept as residual_walk in `extra/tintap_extra.toml`. Before it returns it needs a check of its DC point against the plausible pre-trim spread, a full transient walk where the point fails that check, and a check of X at the start of each transient.
