# Sensitivity moves with the blanking time

## What failed

The design review asks that S stays flat within 0.02% while the blanking is swept from 300 to
600 ns at each corner (finding R3). The blanking sweep (make blanking, records/blanking.sp,
schematic) misses that at every corner:

| Corner | Blanking obtained, ns | S, mV/fF | Spread |
|---|---|---|---|
| tt | 303 to 593 | 3.57140 to 3.57445 | 0.085% |
| ss_cold | 459 to 681 | 3.24954 to 3.25293 | 0.104% |
| ff_hot | 257 to 502 | 3.96325 to 3.96657 | 0.084% |

The point at 347 ns at ss_cold stopped with "timestep too small". The full figures are in
doc/records.rst, section Blanking sweep.

## Cause

Not found. Apart from one point, S rises with the blanking by about 0.03 to 0.04% per 100 ns,
which is what a settling residue of the CSA, gain stage and VCM lags would do (R3). At tt, though, S at 303 ns is higher than at 400 ns
(3.57275 against 3.57140 mV/fF), with the -200 fF plateau moving by 0.8 mV and the +200 fF plateau
by 0.26 mV, which a residue alone does not explain. S is read from the settled-filter estimate, which
differed from OUT by 0.12% of the response at tt in the last CI run, before its change in f653405
(estimate_agreement in signoff/pending), so part of the spread may be the estimate itself. The two were not separated.

## Fix

None yet. The next step is to read S from OUT itself at two blanking times, on records long enough
for the filter to settle to 0.01% (about 0.5 ms each), and so tell the estimate's share from the
channel's.

## On the extracted CSA

The sweep ran again on the CSA's merged extraction at commit 71ba064, with the estimate that agrees
with OUT within 0.006% (doc/records.rst, Blanking sweep, On the extracted CSA). The spread is 0.084%
(tt), 0.155% (ss_cold) and 0.079% (ff_hot), so the estimate was not the cause. Above the nominal
blanking both plateaus grow together by 0.03 to 0.04% per 100 ns, as the demodulator switches'
charge would make them: the charge per period stays while the windows shorten (the model bench
finds the same charge making the transistors' S 0.2% above the model's,
doc/notes/model-demod-injection.md). Below it only the -200 fF plateau grows, by 2.4 mV at 347 ns
at ss_cold, which looks like a settling residue of the negative swing. The fix would be a
demodulator whose switches inject less charge (smaller devices, dummy half-size switches), and it
was not made.
