# Model sensitivity 0.2% under the transistors'

The first full model bench runs gave a model sensitivity 0.22% (tt), 0.23% (ss_cold) and 0.21%
(ff_hot) below the transistors' transfer runs, on the extracted CSA. Every stage of the model agrees
with the channel to better than that. In a copy of the transfer deck that wrote the raw time points
(tt, +200 and -200 fF, not kept), the window means of the channel's own stages were:

| Stage, +200 fF | DN window | DP window |
|---|---|---|
| csao against VCM | -243.352 mV | +233.569 mV |
| gain stage output | -726.227 mV | +696.613 mV |
| inverter output | +726.166 mV | -696.598 mV |

Weighted by the window widths from the clock run, these levels give 3.55697 mV/fF over -200 to
+200 fF, and the model gives 3.55666 mV/fF, 0.009% less. The transistors' settled output gives
3.56453 mV/fF, 0.21% more than their own window levels, and an offset 0.35 mV higher.

The difference is made during the blanking. When the DN window ends at PLATE1's fall and its
switches turn off, the demodulator output (demo) jumps from 724 mV to 782 mV above VCM within half a
nanosecond, and R1 then carries that charge into the filter while both switches are off. The jump is the switches' channel charge,
and it follows the passed level, because the NMOS and PMOS of each transmission gate carry different
charge at different levels. So it adds gain as well as offset.

The model's equations had no term for this, and no block parameter could carry it without being
wrong for its own block. The model now holds the demodulator output after each close at the passed
level plus a kick, a cubic of the passed level, and lets it empty into the filter through R1. The
clocked run benches/model/blanking.sp measures both (doc/notes/model-transfer-compression.md). With
it the model bench at tt gave a sensitivity 0.0496% under the transistors', against 0.2203% before.
