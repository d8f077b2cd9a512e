# Crossings of the ranges

The sign-off corners pair the slow process with low supply and cold, and the fast process with high supply and
heat. Those pairings cancel some drifts that the specification's ranges do not, so the shortest testbench of each
block was also run at the six crossings below, outside the sign-off. The corners live in a scratch configuration
that `tools/crossings.sh` writes under build/ and that includes `signoff/aarix.toml`, so the locked limits file is
never touched. Every figure below comes from one run of

    tools/crossings.sh

on commit 606492f (the drawn core extracted, every other block from its schematic, no mismatch), whose tables are
build/crossings/run/spec/table.md and values.csv. The testbenches were bias, hold, pulse, inject, enc, stability,
inl and psrr. The wake, wake_strip, power and strip testbenches were not run at the crossings, because they take
minutes a corner and their blocks are covered by the shorter ones. The crossing that broke the first cut's wake-up
on a strip is a row of the sign-off (wake_strip_slow_hot).

| Crossing | Process | vdd (V) | Temp (C) | Passives |
|---|---|---|---|---|
| ss_high_cold | ss | 1.32 | -20 | slow (wcs) |
| ff_low_hot | ff | 1.08 | 85 | fast (bcs) |
| ff_hot_slow_passives | ff | 1.32 | 85 | slow (wcs) |
| ss_cold_fast_passives | ss | 1.08 | -20 | fast (bcs) |
| ss_low_hot | ss | 1.08 | 85 | slow (wcs) |
| ff_high_cold | ff | 1.32 | -20 | fast (bcs) |

## Results

| Figure (limit) | ss_high_cold | ff_low_hot | ff_hot_slow_passives | ss_cold_fast_passives | ss_low_hot | ff_high_cold |
|---|---|---|---|---|---|---|
| ENC at 10 pF, e (450) | 272.6 | 381.7 | 375.7 | 283.2 | 348.0 | 296.1 |
| Peaking time, ns (190 to 320) | 280.6 | 209.7 | 298.5 | 195.4 | 298.7 | 195.7 |
| Charge gain, mV/fC (6 to 10) | 8.31 | 8.21 | 7.48 | 9.02 | 7.32 | 9.64 |
| INL, % of full scale (3) | 0.13 | 0.10 | 0.31 | 0.08 | 0.04 | 0.13 |
| Injection error, % (15) | 13.0 | 6.5 | 13.8 | 6.9 | 12.5 | 6.6 |
| Charge amplifier phase margin, deg (55) | 83.7 | 82.3 | 76.1 | 92.7 | 92.9 | 73.4 |
| Shaper phase margin, deg (55) | 84.9 | 86.5 | 86.0 | 86.6 | 85.7 | 86.0 |
| Bias start-up, us (2) | 0.45 | 0.51 | 0.53 | 0.47 | 0.60 | 0.45 |
| Hold reference start-up, us (2) | 0.74 | 0.23 | 0.57 | 0.94 | 0.37 | 0.22 |
| Voltage across Rpz, mV (own, 10) | 4.3 | -14.6 | 6.3 | 4.9 | 0.5 | -1.0 |
| Tail 2 us after the charge, % (own stretch, 1) | 0.17 | 0.29 | 0.73 | 0.23 | 1.49 | 0.70 |
| Supply rejection, e per mV (own stretch, 400) | 3906 | 4128 | 3836 | 3994 | 3804 | 4121 |

The held input against its active level was read at every crossing temperature (the testbench runs each corner at
-20 and 85 C through the rows that carry `at`). It lies 6.8 to 21.8 mV below the active level, against the
window of -30 to +5 mV.

## What misses

Every binding figure holds at the six crossings. Two of the project's own targets miss:

- The voltage across Rpz reaches -14.6 mV at ff_low_hot, against 10 mV. Rpz then carries about 0.6 nA a unit,
  under the 1.0 to 1.7 nA at which the unit saturates, and the tail there is 0.29%. The case is kept as the row
  pz_voltage_low_supply (ff_hot with vdd and vddd at 1.08 V) and stays on the pending list. Two attempts to mend
  it are recorded in doc/attempts/pz_voltage_low_supply.md.
- The tail 2 us after the charge is 1.49% at ss_low_hot (stretch, 1%). With the passives slow and the peaking time
  near 300 ns the pulse's own decay is that slow, as at ss_cold.

Supply rejection misses its stretch target everywhere, for the reason given in the README.
