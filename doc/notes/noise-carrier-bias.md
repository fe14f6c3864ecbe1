# Noise row missed: bias noise at the carrier

## What failed

With a true operating point the noise bench gives its first figures, and all three miss the
specification's 1.5 aF. The chopped part (charge amplifier and gain stage at the carrier) is four
times its budget of about 0.5 aF, while the unchopped part is close to its budget of about 1.0 aF.
All figures are estimates from .noise on the schematic (noise bench).

| Corner | Chopped, aF | Unchopped, aF | input_noise_af | Blanked duty |
|---|---|---|---|---|
| tt | 2.82 | 1.11 | 3.03 | 0.803 |
| ss_cold | 2.64 | 1.07 | 2.85 | 0.774 |
| ff_hot | 2.97 | 1.11 | 3.17 | 0.833 |

## Cause, as far as known

At tt the gain stage output carries 931 nV/rtHz at 250 kHz and the charge amplifier output
308 nV/rtHz, where the budget expects about 40 nV/rtHz at the amplifier (4 nV/rtHz times a noise
gain of 9.4). The largest terms at the carrier are all in the bias network.

| Device (tt) | Share of the density at the gain stage |
|---|---|
| xbias.xmp2 | 23.8 % |
| xbias.xmn1 | 14.2 % |
| xcsa.xmnp | 13.1 % |
| xbias.xr1 | 11.0 % |
| xcsa.xmpb | 10.4 % |
| xbias.xmp1 | 10.1 % |
| xbias.xmn2 | 5.7 % |
| xcsa.xmnb | 4.5 % |

To find the path we put ideal 200 pF capacitors on the charge amplifier's bias nodes in a copy of
its netlist (noise bench at tt, schematic, density at 250 kHz). They are a diagnosis only and are
not in the cell.

| Bias nodes filtered | CSA output, nV/rtHz | Gain stage output, nV/rtHz |
|---|---|---|
| none | 308 | 931 |
| IB | 165 | 503 |
| IB and BPC, BNC (cascode biases) | 125 | 382 |
| IB and BP | 70 | 218 |
| IB, BP, BPC and BNC | 57 | 181 |

So most of the density is bias noise on IB (the bias block's output and the amplifier's own
mirror) and on BP. IB gates the fold sinks M3 and M4, the output sink M12 and the pseudo-resistor's
sink MNR2, and BP gates the tail and the pseudo-resistor's source follower MSRC. Which of these
carries the noise to OUT has not been separated. The pseudo-resistor gate (xcsa.g) carries
2.8 uV/rtHz at 250 kHz. A capacitor from G to X made the operating point fail, so that path was not
measured.

## Fix

Every bias line of the charge amplifier now passes an RC filter in the cell. IB goes through RFI
(rppd, about 1 MOhm) to IBF, which MCI (an NMOS capacitor of about 10 pF, biased like the diode
MNB) holds, and BP goes through RFP to BPF with MCP to VDD. The corner is about 16 kHz. IBF gates the
fold sinks M3 and M4, the output sink M12, the pseudo-resistor's sinks MNR and MNR2 and the cascode
bias MNC, and BPF gates the tail MT, the follower's source MSRC and the cascode bias MPN.

With only the fold, output, tail and follower lines filtered, the noise bench at tt gave 1.631 aF
(chopped part 1.183 aF), and the largest carrier terms were still the bias block's devices, through
the cascode biases BNC and BPC. With MNC and MPN moved to the filtered lines it gave 1.308 aF, with
the chopped part at 0.671 aF and 2.39 uV rms at OUT (noise bench, tt, schematic, from the bench's
own operating point). The other corners are in the README's table.
