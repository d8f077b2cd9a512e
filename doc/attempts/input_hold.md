# input_hold and input_hold_fast_cold

The rows hold the powered-down input level within the window that keeps out's rest level 10 us after enable on
the strip within 0.5 fC of the settled strip's (doc/failures.md, the entry on the hold's mismatch): -7 to +3 mV
at tt, ss_cold and ff_hot under 10 mismatch samples, and -6.5 to +0.5 mV at ff, 1.32 V and -20 C. The nominal
corners meet the first row (-3.3, -1.7 and -5.2 mV), but the samples span -10.1 to +4.5 mV, and the fast cold
crossing reads -9.2 mV (`signoff sim signoff/aarix.toml hold` on c6d9e42). Both rows are on the pending list.

The hold device XMhold is a copy of M1 at its own length, fed by the always-on hold reference, a beta
multiplier current mixed with a Vgs-over-rppd current and mirrored to ib_hold. Before these attempts the held
input sat 8.2 to 20.8 mV below its active level over the corners and crossings, with the fast process lowest,
because the reference's current rose at the fast corner while M1's density fell (1.27, 1.19 and 1.38 times M1's
density at tt, ss_cold and ff_hot).

Each attempt ran the hold testbench on a copy of the hold reference under build/ at the three corners and the six
crossings of `tools/crossings.sh` (`signoff sim` with `--schematic` on b4a759e). Offsets in mV:

| Case | 1:3, 10:1 (before) | Attempt 1: 1:5, 6:1 | Attempt 2: 1:6, 5:1 and 6:1 | Attempt 3: 1:4, 7:1 (built) |
|---|---|---|---|---|
| tt | -12.8 | -2.4 | +0.6 / -7.8 | -3.3 |
| ss_cold | -8.2 | -2.2 | -0.5 / -7.9 | -1.7 |
| ff_hot | -19.4 | -1.5 | +3.9 / -5.4 | -5.2 |
| ss, 1.32 V, -20 C | -10.6 | -3.9 | -1.9 / -9.6 | -3.7 |
| ff, 1.08 V, 85 C | -16.2 | +1.3 | +6.6 / -2.7 | -2.3 |
| ff, 1.32 V, 85 C, slow passives | -20.7 | -3.0 | +2.4 / -6.5 | -6.8 |
| ss, 1.08 V, -20 C, fast passives | -9.1 | -2.9 | -1.1 / -9.0 | -2.4 |
| ss, 1.08 V, 85 C | -9.7 | +2.9 | +6.6 / -2.6 | +1.4 |
| ff, 1.32 V, -20 C | -17.6 | -8.6 | -6.0 / -13.8 | -9.2 |
| Spread | 12.5 | 11.5 | 12.6 / 11.2 | 10.6 |

The mix ratio is the beta multiplier's share to the Vgs-over-rppd share, the mirror ratio is ib_hold to the mix.

## Attempt 1: a 1:5 mix with a 6:1 mirror

More of the Vgs-over-rppd current, which falls at the fast corner, brought ff and ss together, and the three
corners sat within 2.4 mV of the active level. The wake_strip testbench gave 0.13, 0.49 and 0.34 fC at tt, ss_cold
and ff_hot, but -0.52 fC at ss_cold and 85 C, where the hold sat 2.9 mV above the active level. Under 10 mismatch
samples the offset spanned -8.4 to +2.2 mV (sigma 3.3 mV).

## Attempt 2: a 1:6 mix

With a 10:1 mirror the 1:6 mix held the offsets within 3.2 mV of each other except at ff, 1.32 V, -20 C (7.6 mV
spread in all), but about 34 mV below the active level. Lowering the hold current to centre it widened the spread
again, because the offset moves with kT/q: the hot crossings rose by more than the cold ones.

## Attempt 3: a 1:4 mix with a 7:1 mirror (built)

The best compromise of the three between the spread and the baseline shift at the four wake_strip conditions
(0.30, 0.41, 0.24 and -0.15 fC at tt, ss_cold, ff_hot and ss_cold at 85 C). The remaining spread follows the supply
and the temperature: the held input is lowest at 1.32 V and -20 C. M1's short channel lowers its threshold with its
drain voltage, which grows with vdd, while XMhold is a diode, so part of the offset follows vdd, and nothing in
the reference follows it.

## Result

Centring cannot absorb the hold's own mismatch (sigma 3.4 mV against windows 4 to 7 mV wide), and the fast cold
crossing stays 2.7 mV outside its window. A slow baseline holder around the shaper, which would make the shift
insensitive to the hold offset, is the fix that remains.

With the rest of the second revision in place (the single load, the fold node's floor, Rpz of 17 units) the
shift at ss, 1.08 V, 85 C read -0.54 fC at a hold offset of +2.7 mV (`make signoff` on 24c57c9). A hold diode 1.5%
narrower than a unit lowers the held input by about 0.6 mV and puts the shift at 0.45, 0.43 and 0.29 fC at tt,
ss_cold and ff_hot and -0.35 fC there. The held input then spans -11.9 to +3.6 mV over the 30 samples and reads
-9.8 mV at ff, 1.32 V, -20 C (`make signoff` on da10845), so both rows stay on the pending list.
