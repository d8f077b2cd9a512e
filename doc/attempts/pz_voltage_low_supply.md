# pz_voltage_low_supply

The row holds the DC voltage across Rpz (v(a) - v(b)) within 10 mV at ff_hot with vdd and vddd at 1.08 V, a
crossing of the ranges. It reads -14.6 mV there (`.ci/run` on a clean clone of 3ae27b6), while the same row at the
three sign-off corners stays within 7 mV over 30 mismatch samples. The row is on the pending list.

Node a follows csa_out, which sits off the input by M1's gate current through Rf, and node b sits at vdd minus
the Vsg of the shaper's input device XMin. The gate current grows with temperature and with M1's gate-drain
voltage, so at ff and 85 C it moves csa_out by about 10 mV between 1.08 and 1.32 V, which nothing in b follows.
XMin's length sets how b moves with temperature and with the passives' corner, so a shorter XMin that tracks the
temperature drift of the gate current loses on supply, and a longer one loses on the passives.

## Attempt 1: XMin length

XMin at 158.4 um wide and 0.2, 0.25 and 0.3 um long, each at tt, ss_cold and ff_hot at 1.08 and 1.32 V (pulse
testbench without mismatch, on copies of the blocks under build/, commit cd38125):

| XMin length | tt 1.08 V | tt 1.32 V | ss_cold 1.08 V | ss_cold 1.32 V | ff_hot 1.08 V | ff_hot 1.32 V |
|---|---|---|---|---|---|---|
| 0.2 um (built) | -5.5 | -2.6 | 4.8 | 4.4 | -14.6 | -0.6 |
| 0.25 um | -1.6 | 2.3 | 3.2 | 3.9 | -5.7 | 9.3 |
| 0.3 um | 1.6 | 6.1 | 3.7 | 4.9 | 0.4 | 15.9 |

Each length moves the spread between the fast corner's two supplies but not its size (14 to 16 mV).

## Attempt 2: XMin at 168/0.25 um, centred

A 6% wider XMin at 0.25 um moves b up by about 2 mV. It gives -2.0, +1.0 and +6.5 mV at tt, ss_cold and ff_hot
and -8.5 mV at ff_hot with 1.08 V, which would meet this row. At the crossing with fast transistors, 85 C, 1.32 V
and slow passives, which no row can express, it gives +13.2 mV against +6.3 mV for the built 0.2 um device
(`tools/crossings.sh pulse` with the changed copy). The spread over the corners and crossings stays near 21 mV,
wider than the 20 mV window, so the built device was kept.

## Attempt 3: fold node following the supply

Runs of the operating point at ff_hot confirmed the cause. At 1.32 V csa_out sat 2.6 mV above in, at 1.08 V
13.2 mV below it, while b followed in within 1.4 mV. The fold node under M1 stayed near 0.47 to 0.50 V, so M1's
gate-drain voltage fell from 0.53 to 0.32 V with the supply. A probe that lowered the sink cascode's gate by the
supply's fall (an ideal source in a copy of the core bias, not kept) put csa_out 6.1 mV above in at 1.08 V, so
full tracking overshoots and about half of it is enough.

The core bias now makes the sink cascode's gate from a replica of M3 (8.5/0.5 um at M3's 1.36 uA/um) standing on
fold_copy, a node that a divider of rppd (42 and 64 kOhm, switched off in power-down) holds at 0.6 of vdd, less
the drop of a 22 uA bias leg across the divider. The fold node then sits at 0.28, 0.40 and 0.51 V at ss_cold, tt
and ff_hot and at 0.38 V at ff_hot with 1.08 V. Part of the filter capacitor of the cascode gate returns to vdd,
so the fold node follows a ripple as well.

Pulse testbench without mismatch (`signoff sim signoff/aarix.toml pulse --corner tt,ss_cold,ff_hot --samples 0`
on a copy of the tree with the change, which was then committed unchanged):

| Case | Built before (mV) | Attempt 3 (mV) |
|---|---|---|
| tt | -3.9 | -4.2 |
| ss_cold | 4.8 | 5.3 |
| ff_hot | -0.6 | -1.6 |
| tt, 1.08 V | -5.5 | -3.8 |
| ff_hot, 1.08 V (this row) | -14.6 | -5.5 |

At the six crossings (`tools/crossings.sh` on 9291347) the voltage across Rpz spans -8.0 to +6.4 mV, against
-14.6 to +6.3 mV before (doc/crossings.md). Fast, cold, fast passives and 1.08 V together, which no row or
crossing of record covers, gives -10.7 mV against -9.0 mV before. ENC, gain, peaking time, INL, injection,
stability and start-up stay within a few tenths of a percent at the three corners, the charge gain at the
crossing ss_low_hot falls by 3% (7.32 to 7.10 mV/fC, against 6 at least), the supply current rises by about 18 uA
in the divider, and the powered-down current at ff_hot by 2 nA. The supply rejection improved from about 4,000
to about 1,000 e per mV, because M1's gate-drain overlap now sees only part of the ripple.

## Result

The third attempt meets the row, and it is the built design.
