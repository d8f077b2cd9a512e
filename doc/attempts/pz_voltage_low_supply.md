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

## Best figure and what would reach it

Best figure: -8.5 mV at this crossing, at the cost of +13.2 mV at another (attempt 2). The built design reads
-14.6 mV. A third attempt would have to make b follow M1's gate current, for example a replica of M1's gate
leakage in the shaper's bias, or the cascode on M1's drain that would also mend the supply rejection and which
changes the drawn core.
