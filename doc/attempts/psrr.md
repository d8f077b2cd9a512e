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
