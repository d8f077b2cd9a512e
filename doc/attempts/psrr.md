# psrr

The row asks for at most 400 e of output for each mV of vdd ripple, with the detector returned to vdd, at the worst
frequency from 10 kHz to 10 MHz. Two paths add up. Below the band out's rest level follows vdd through node B of the
shaper, and in the band M1's gate-drain overlap (about 0.7 pF) sees the part of the ripple that reaches the fold
node. The row is on the pending list, and the first path is answered by a rest-level reference output in the
shaper.

## Attempt 1: PMOS cascode on M1's drain

A PMOS cascode between M1's drain and the fold node holds M1's drain at a fixed distance below vdd, so M1's gate
and drain both follow the supply and the overlap carries no ripple current. It was tried on the schematic of the
core (a copy of the configuration with the core's schematic in place of its extraction, on copies of the blocks
under build/, commit 98fc108): 400/0.35 um in 32 fingers, its body on vdd, its gate 1.0 V below vdd from an ideal
source in the copy. The gate level was chosen for M1's room: at 0.75 V below vdd M1 kept only 64 mV of Vds - Vdsat
at ss_cold, at 0.9 V 193 mV.

| Corner | psrr without (e/mV) | psrr with (e/mV) | M1 gate current without (nA) | with (nA) | pz_voltage without (mV) | with (mV) | Gain without (mV/fC) | with (mV/fC) |
|---|---|---|---|---|---|---|---|---|
| tt | 1486 | 1412 | 0.26 | 0.51 | -6.2 | -21.4 | 7.70 | 9.50 |
| ss_cold | 1072 | 2000 | 0.13 | 0.18 | 4.1 | -2.9 | 7.32 | 8.74 |
| ff_hot | 1592 | 1190 | -0.28 | 0.99 | 1.9 | -39.5 | 7.81 | 10.03 |
| ff_hot, 1.08 V | | | | | -5.6 | -41.0 | 7.47 | 9.53 |

The figures come from `signoff sim CONFIG psrr pulse headroom --corner tt,ss_cold,ff_hot --samples 0` on the two
copies, where headroom is a probe deck that prints M1's gate current (igs + igd of PSP) from the operating point of a
transient. On the schematic the worst frequency lies at 0.6 to 1.3 MHz in both cases.

The cascode does not pay. Supply rejection improves by 5% at tt and 25% at ff_hot but falls by 87% at ss_cold, so the
in-band path is not dominated by M1's overlap in these runs. M1's drain now sits above its gate, which reverses
the overlap's tunnelling current. The gate current grows by 1.3 nA at ff_hot and moves csa_out 40 mV away from
b, four times the pz_voltage window, and at 0.75 V below vdd it reached 1.7 nA, beyond the linear range of a single
Rf unit, and csa_out left its range. Re-centring that much would need b to follow M1's gate current over the
corners, which the shaper's input device cannot do (pz_voltage_low_supply records the same limit at a tenth of the
shift). The cascode also raises the charge amplifier's open-loop gain (the fold node no longer sees M1's output
conductance), which lifts the charge gain by 23% and moves the pole-zero match. The cascode was not built.

## Attempt 2: the fold node's ripple in the band

The overlap sees the difference between the input, which follows the whole ripple, and the fold node, whose level
follows the sink cascode's gate. That gate's filter capacitor returned 55% of its area to vdd, so the fold node
followed 0.6 of the ripple in the band. With the whole capacitor on vdd the overlap carries no ripple, but M2's
output conductance then draws a ripple current from the moving fold node, the larger the nearer M2 sits to its
saturation edge. The two paths have opposite signs, so the split that cancels them lies a little below 100%. The
row on out - out_ref reads (`signoff sim signoff/aarix.toml psrr --corner tt,ss_cold,ff_hot --samples 0` with each
split in blocks/core_bias.spice, after the floor under the fold node, before commit c2c29c8):

| Share of the capacitor on vdd | tt (e/mV) | ss_cold (e/mV) | ff_hot (e/mV) |
|---|---|---|---|
| 55% (before) | 2276 | 1861 | 2379 |
| 90% | 322 | 250 | 474 |
| 92.5% (built, c2c29c8) | 283 | 294 | 351 |
| 95% | 276 | 446 | 324 |
| 100% | 439 | 786 | 318 |

The 55% line was read before the floor under the fold node went in. At the six crossings the built split gives 266
to 443 e per mV (`tools/crossings.sh psrr` on c2c29c8), the worst at ss, 1.08 V, -20 C with fast passives, which no
row covers. The row psrr_ref is met, and the cascode is not needed.
