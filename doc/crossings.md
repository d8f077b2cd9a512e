# Crossings of the ranges

The sign-off corners pair the slow process with low supply and cold, and the fast process with high supply and
heat. Those pairings cancel some drifts that the specification's ranges do not, so the shortest testbench of each
block was also run at the six crossings below, outside the sign-off. The corners live in a scratch configuration
that `tools/crossings.sh` writes under build/ and that includes `signoff/aarix.toml`, so the locked limits file is
never touched. Every figure below comes from one run of

    tools/crossings.sh

on commit 9291347 (the drawn core extracted, every other block from its schematic, no mismatch), whose tables are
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
| ENC at 10 pF, e (450) | 272.4 | 383.3 | 372.6 | 286.2 | 355.2 | 294.4 |
| Peaking time, ns (190 to 320) | 280.6 | 210.3 | 299.1 | 196.3 | 301.6 | 195.9 |
| Charge gain, mV/fC (6 to 10) | 8.24 | 8.23 | 7.47 | 8.86 | 7.10 | 9.48 |
| INL, % of full scale (3) | 0.11 | 0.18 | 0.24 | 0.07 | 0.03 | 0.07 |
| Injection error, % (15) | 12.9 | 6.2 | 13.6 | 6.9 | 12.4 | 6.8 |
| Charge amplifier phase margin, deg (55) | 84.2 | 81.8 | 76.6 | 92.4 | 92.3 | 74.3 |
| Shaper phase margin, deg (55) | 84.8 | 86.6 | 85.9 | 86.7 | 85.7 | 85.9 |
| Bias start-up, us (2) | 0.45 | 0.51 | 0.53 | 0.47 | 0.60 | 0.45 |
| Hold reference start-up, us (2) | 0.74 | 0.23 | 0.57 | 0.94 | 0.37 | 0.22 |
| Voltage across Rpz, mV (own, 10) | 2.7 | -5.5 | 0.6 | 6.4 | 3.8 | -8.0 |
| Tail 2 us after the charge, % (own stretch, 1) | 0.36 | 0.19 | 1.06 | 0.19 | 1.64 | 0.27 |
| Supply rejection, e per mV (own stretch, 400) | 978 | 1007 | 1080 | 854 | 997 | 1189 |

The held input against its active level was read at every crossing temperature (the testbench runs each corner at
-20 and 85 C through the rows that carry `at`). It lay 8.2 to 20.8 mV below the active level on 9291347. With the
hold reference centred it lies between 9.2 mV below and 1.4 mV above (`tools/crossings.sh hold` on c6d9e42):
-3.7, -2.3, -6.8, -2.4, +1.4 and -9.2 mV in the order of the table. The lowest, ff_high_cold, is the condition
of the row input_hold_fast_cold, which misses its window of -6.5 to +0.5 mV.

## What misses

Every binding figure holds at the six crossings, and so does the voltage across Rpz, whose worst case before the
fold node followed the supply (-14.6 mV at ff_low_hot on 606492f) is kept as the row pz_voltage_low_supply. The
charge gain at ss_low_hot fell from 7.32 to 7.10 mV/fC with that change, because the fold node sits about 20 mV
lower there. Two of the project's own stretch targets miss:

- The tail 2 us after the charge is 1.64% at ss_low_hot and 1.06% at ff_hot_slow_passives (stretch, 1%). With
  the passives slow and the peaking time near 300 ns the pulse's own decay is that slow, as at ss_cold.
- Supply rejection misses its target of 400 e per mV everywhere, with 854 to 1189 e per mV, for the reason given
  in the README.

One case outside the six, fast transistors and passives at -20 C and 1.08 V (ff_high_cold with the row
pz_voltage_low_supply's supply), gives -10.7 mV across Rpz, against -9.0 mV before the change. No row covers it.
