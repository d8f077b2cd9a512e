# headroom

Every device of the charge amplifier's signal path (M1, the folding sink M2, the cascode M3 and the load XM4) must
keep at least 50 mV of Vds - Vdsat at rest at tt, ss_cold and ff_hot and at the two crossings ss, 1.08 V, 85 C and
ff, 1.32 V, -20 C. This is the project's own row from the fix of R28 in the design review. M2 (140/2.8 um) runs at
gm/ID 6.4 for low noise, so its Vdsat is 0.24 to 0.32 V, and the fold node above it is set in the core bias: the
sink cascode's gate comes from a replica of M3 standing on fold_copy, and a switched rppd divider holds fold_copy
at 0.6 of vdd less the drop of a 22 uA leg. That divider keeps M1's gate-drain voltage, and with it the gate
current that Rf turns into the DC voltage across Rpz, nearly constant over the supply (pz_voltage_low_supply,
Attempt 3). It also leaves M2 at the edge of saturation at the slow corners.

The figures below come from a probe deck that reads Vds and Vdsat (PSP's vdss) at the end of a 1 us transient of
the whole channel on the schematic, run as `signoff sim build/scratch/scratch.toml headroom --corner X --samples 0`
from a scratch configuration under build/ that lists the project's blocks. The crossings add `--at temp=85` on
ss_cold and `--at temp=-20` on ff_hot, and other supplies add `--at vdd=V --at vddd=V`. On fdc1d69 M2 keeps
0.7 mV at ss, 1.08 V, 85 C and 39.2 mV at ss_cold, while every other device keeps more than 110 mV.

## Attempt 1: a higher divider

Shortening the divider's upper rppd from 83 to 66 um raises fold_copy at every corner. It gave 79 mV at ss,
1.08 V, 85 C, but M1's gate-drain voltage fell with it, and the gate current through Rf moved the voltage across
Rpz to -9.3 mV at tt and -16.6 mV at ff_hot with 1.08 V, against the window of 10 mV (same probe and the pulse
testbench, commit 8ad90cd, as the failure log records it under Charge amplifier).

## Attempt 2: shorter NMOS mirrors

Shortening M2, its replica sink M2r, the reference diode XMref and the legs XM6 and XMcopy from 2.8 to 1.5 um, at
the same widths, lowers M2's Vdsat at the same current (257 against 316 mV at ss, 1.08 V, 85 C). M2 then keeps
50.9 mV there and 76.7 mV at ss_cold, but the voltage across Rpz moves and the noise rises. The pulse and enc
testbenches on the schematic (`signoff sim signoff/aarix.toml pulse enc --corner tt,ss_cold,ff_hot --samples 0
--schematic` with the lengths changed in a copy of fdc1d69, against the same command on fdc1d69):

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| Voltage across Rpz, mV | -6.18 | -9.21 | 4.12 | 2.18 | 1.93 | -3.77 |
| Same at 1.08 V, mV | -6.79 | -9.58 | | | -5.61 | -11.01 |
| ENC at 10 pF, e | 336.5 | 346.3 | 288.4 | 297.1 | 411.4 | 419.4 |

The row pz_voltage_low_supply fails at -11.0 mV, and the ENC rises by 1.9 to 3.0%, so the lengths were kept.

## Attempt 3: a floor that follows M2's saturation voltage

A floor under fold_copy lifts the fold node only where M2 needs it. Where the divider already holds fold_copy
higher, the floor is off, so the fast corners, where M1's gate current is large and the voltage across Rpz is
sensitive, stay where they were.

| Device | Size (um) | Job |
|---|---|---|
| XMfloor_feed | 12.8/2 PMOS | 4.5 uA from pbias |
| XMfloor_replica | 1.4/2.8 NMOS, gate on ib_core | replica of M2, fed below its saturation current |
| XMfloor_shift | 1.2/0.5 NMOS diode | margin above the replica's drain (floor_edge) |
| XMfloor_sense | 7/2.8 NMOS, gate on floor_ref, source on fold_copy | common-gate sense of fold_copy |
| XMfloor_load | 0.25/2 PMOS | about 0.1 uA load of the sense device |
| XMfloor_push | 2/1 PMOS from the divider's switched supply | current into fold_copy |
| XCfloor | 10x10 cap_cmim to vdd | dominant pole of the floor loop |

The replica gets less current than it would carry in saturation, so its drain floor_edge sits in triode at a
fixed part of M2's Vdsat (0.10 V at ss_cold, 0.12 V at tt, 0.13 V at ss, 1.08 V, 85 C). The diode on top of it sets floor_ref, and the sense device compares
fold_copy with floor_ref less its own Vgs. When fold_copy falls below that level, the sense current exceeds the
load, floor_gate falls and the push device feeds fold_copy. Above it, the sense device carries less than its
load, floor_gate sits at vdd and the push device is off, so the floor adds only the sense current of at most
0.1 uA to fold_copy. In power-down pbias and ib_core are at their rails and the push device's supply is
switched off. A 30 mV step of vdd at ss, 1.08 V, 85 C, with the floor holding, settles in about 200 ns without
ringing (probe deck `step` in the same scratch configuration).

Ss and ff at 1.08 V and 85 C decide the sizes. M2's Vdsat differs by only 12 mV between them (316 and 304 mV), but
the fold node sits at 0.322 V at ss and at 0.383 V at ff, where csa_out moves against the input, and the voltage
across Rpz with it, by about 0.15 mV for each mV that the fold node rises (sweep below). With the diode at 2.8 um,
like the sense device, the floor sat about 10 mV higher at ff than at ss and lifted the fold node at ff as well.
The threshold of a 0.5 um diode spreads more over process than the 2.8 um sense device's (PSP's vth at 1.08 V and
85 C is 0.318 V at ss and 0.216 V at ff for the diode, 0.235 and 0.161 V for the sense device, from a probe deck
`vth` in the same scratch configuration on 0589b6a). With the short diode the floor holds fold_copy at 0.391 V at
ss, and at ff it stays just under the divider's level (fold_copy 0.378 V without the floor, 0.380 V with it). A
weaker load (0.25/2 um in place of 1/2 um) cut the sense current that reaches fold_copy from about 0.3 to about 0.1
uA.

The sweep, with the other sizes as built (the headroom probe on fdc1d69 with blocks/core_bias.spice changed):

| Diode (um) | Sense (um) | Replica (um) | Load (um) | M2 at ss, 1.08 V, 85 C (mV) | Fold node at ff, 1.08 V, 85 C (V) | csa_out - in there (mV) |
|---|---|---|---|---|---|---|
| no floor | | | | 0.7 | 0.3827 | -5.50 |
| 1/2.8 | 2/2.8 | 1.4/2.8 | 1/2 | 59.5 | 0.3948 | -7.22 |
| 1/2.8 | 2/2.8 | 1.3/2.8 | 1/2 | 71.3 | 0.4062 | -8.89 |
| 0.3/0.5 | 2/2.8 | 1.4/2.8 | 1/2 | 67.4 | 0.3884 | -6.29 |
| 1.2/0.5 | 16/2.8 | 1.4/2.8 | 1/2 | 64.4 | 0.3896 | -6.47 |
| 1.2/0.5 | 6/2.8 | 1.4/2.8 | 0.25/2 | 55.0 | 0.3844 | -5.73 |
| 1.2/0.5 (built) | 7/2.8 | 1.4/2.8 | 0.25/2 | 62.2 | 0.3848 | -5.79 |
| 1.2/0.5 | 8/2.8 | 1.4/2.8 | 0.25/2 | 68.4 | 0.3852 | -5.85 |
| 1.2/0.5 | 12/2.8 | 1.4/2.8 | 0.25/2 | 84.7 | 0.3984 | -7.73 |

### Headroom

Vds - Vdsat in mV and the fold node in V, headroom probe on fdc1d69 (before) and on 0589b6a (after):

| Case | M1 | M2 before | M2 after | M3 before | M3 after | M4 | Fold node before | after |
|---|---|---|---|---|---|---|---|---|
| tt | 677 | 125.0 | 125.5 | 278 | 277 | 241 | 0.401 | 0.402 |
| ss_cold | 663 | 39.2 | 66.2 | 218 | 190 | 332 | 0.286 | 0.313 |
| ff_hot | 664 | 199.9 | 200.0 | 371 | 371 | 113 | 0.515 | 0.515 |
| ss, 1.08 V, 85 C | 557 | 0.7 | 62.2 | 220 | 155 | 222 | 0.322 | 0.384 |
| ff, 1.32 V, -20 C | 723 | 251.3 | 251.3 | 340 | 340 | 242 | 0.491 | 0.491 |
| ff, 1.08 V, 85 C | 555 | 73.1 | 75.2 | 255 | 252 | 124 | 0.383 | 0.385 |
| ff, 1.08 V, -20 C | 617 | 121.2 | 121.4 | 221 | 221 | 255 | 0.357 | 0.358 |
| tt, 1.08 V | 620 | 62.2 | 65.3 | 222 | 219 | 244 | 0.336 | 0.339 |

M1 and M4 are given after the change, and they moved by less than 4 mV except M1 at the two slow cases
(27 and 62 mV less). Where the floor holds, M2 keeps 62 to 66 mV whatever the temperature: 66.2 mV at ss,
-20 C, 64.2 mV at ss, 27 C and 62.2 mV at ss, 85 C, all at 1.08 V, and 62.7 mV at tt, 1.08 V, 85 C. The smallest
figure of the signal path is now 62.2 mV (M2 at ss, 1.08 V, 85 C).

### Testbench rows

On the extracted core, `signoff sim signoff/aarix.toml pulse enc stability inl inject --corner tt,ss_cold,ff_hot
--samples 0 -j 2` on fdc1d69 (before) and on 0589b6a (after):

| Figure (limit) | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| Voltage across Rpz, mV (10) | -4.76 | -4.79 | 4.93 | 4.22 | -1.62 | -1.63 |
| Same at 1.08 V, mV (10, row at ff_hot) | -4.59 | -4.74 | | | -6.21 | -6.44 |
| Charge gain, mV/fC (6 to 10) | 7.621 | 7.620 | 7.243 | 7.251 | 7.748 | 7.748 |
| Peaking time, ns (190 to 320) | 245.3 | 245.3 | 287.1 | 286.8 | 208.7 | 208.7 |
| ENC at 10 pF, e (450) | 332.9 | 332.9 | 286.0 | 285.2 | 403.5 | 403.5 |
| Charge amplifier phase margin, deg (55) | 87.7 | 87.7 | 95.5 | 95.8 | 83.5 | 83.5 |
| INL, % of full scale (3) | 0.069 | 0.069 | 0.074 | 0.080 | 0.108 | 0.107 |
| Injection error, % (15) | 2.80 | 2.80 | 12.52 | 12.53 | 6.81 | 6.81 |

The pz_voltage row under its 10 mismatch samples a corner (`signoff sim signoff/aarix.toml pulse --corner
tt,ss_cold,ff_hot -j 2`) spans -7.41 to -3.03 mV at tt, 2.40 to 6.96 mV at ss_cold and -4.03 to -0.22 mV at
ff_hot before, and -8.95 to -1.73, 0.67 to 8.02 and -5.46 to 1.46 mV after. Most of that difference is a new
draw and not the floor. The new devices change the mismatch draw of every device after them, and a control run
with the same devices and the sense device's gate on vss (floor off) gives -8.92 to -1.71, 1.47 to 8.69 and -5.45
to 1.48 mV, within 0.03 mV of the floor at tt and ff_hot in every sample. At ss_cold, where the floor holds, it
moves each sample by -0.6 to -0.9 mV.

At the six crossings (`JOBS=2 tools/crossings.sh pulse enc`, fdc1d69 before and 0589b6a after):

| Crossing | Rpz before (mV) | after (mV) | ENC before (e) | after (e) | Gain before (mV/fC) | after (mV/fC) |
|---|---|---|---|---|---|---|
| ss_high_cold | 2.45 | 2.44 | 284.8 | 284.8 | 7.59 | 7.59 |
| ff_low_hot | -6.21 | -6.44 | 408.0 | 407.9 | 7.42 | 7.42 |
| ff_hot_slow_passives | 0.75 | 0.74 | 391.8 | 391.8 | 6.88 | 6.88 |
| ss_cold_fast_passives | 6.04 | 4.91 | 303.0 | 299.9 | 7.98 | 8.11 |
| ss_low_hot | 3.45 | 1.38 | 376.1 | 368.5 | 6.47 | 6.66 |
| ff_high_cold | -9.15 | -9.15 | 310.2 | 310.2 | 8.50 | 8.50 |

At ss_low_hot the gain change from 0 to 20 pF falls from 21.7 to 17.5% and the 2 us tail from 2.82 to 2.59%,
since M2 no longer loads the fold node there. The same run also applies the supply of pz_voltage_low_supply to
every crossing. Fast transistors and passives at 1.08 V and -20 C, which no row covers, give -13.29 mV before
and -13.32 mV after, so the floor leaves that case as it was (the floor is off there, with the fold node at
0.358 V against M2's Vdsat of 0.231 V).

### Power

The power testbench (`signoff sim signoff/aarix.toml power --corner tt,ff_hot --samples 0 -j 2`, fdc1d69 before and
0589b6a after) gives an active power of 1.2922 and 1.2977 mW at tt, and a powered-down current of 4.2347 and
4.2359 uA at ff_hot. The floor draws about 4.6 uA from vdd while active, almost all of it in the replica's feed,
and adds 1.2 nA in power-down.

The floor comes up with the rest of the bias after enable. A 4 fC pulse 10 us after enable stands within 0.23% of
its settled amplitude at ss_cold, where the floor holds, and within 0.16% at tt (`signoff sim signoff/aarix.toml
wake --corner ss_cold,tt --samples 0 -j 2` on 0589b6a, row wake_up at 5%).

## Result

The third attempt meets the row: M2 keeps 66.2 mV at ss_cold and 62.2 mV at ss, 1.08 V, 85 C, every other device
of the signal path keeps more than 110 mV, and every row listed above holds. It is the built design.
