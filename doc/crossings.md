# Crossings of the ranges

The sign-off corners pair the slow process with low supply and cold, and the fast process with high supply and
heat. Those pairings cancel some drifts that the specification's ranges do not, so the shortest testbench of each
block was also run at the six crossings below, outside the sign-off. The corners live in a scratch configuration
that `tools/crossings.sh` writes under build/ and that includes `signoff/aarix.toml`, so the locked limits file is
never touched. Every figure below comes from one run of

    tools/crossings.sh

on commit da10845 with this default list of testbenches (the drawn core extracted, every other block from its
schematic, no mismatch; later commits change only documents and scripts), whose tables are build/crossings/run/spec/table.md and values.csv. The
testbenches were its default set: bias, hold, pulse, inject, enc, stability, inl, psrr, headroom and pileup. The wake_strip
testbench, which takes minutes a corner, ran at the two crossings of record only, ss_low_hot and ff_high_cold, with

    CROSSINGS=ss_low_hot,ff_high_cold tools/crossings.sh wake_strip

on the same commit. The wake, power and strip testbenches were not run at the crossings, because they take minutes
a corner and their blocks are covered by the shorter ones.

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
| ENC at 10 pF, e (450) | 287.7 | 408.8 | 393.9 | 301.9 | 369.8 | 312.6 |
| Peaking time, ns (190 to 320) | 281.1 | 210.0 | 299.7 | 195.6 | 299.8 | 195.9 |
| Charge gain, mV/fC (6 to 10) | 7.57 | 7.42 | 6.87 | 8.10 | 6.65 | 8.48 |
| INL, % of full scale (3) | 0.11 | 0.07 | 0.11 | 0.08 | 0.06 | 0.08 |
| Compression at 16 fC, % (own, 2) | 1.39 | 0.83 | 1.24 | 1.10 | 0.67 | 1.16 |
| Injection error, % (15) | 12.9 | 6.8 | 12.9 | 6.9 | 12.5 | 6.8 |
| Charge amplifier phase margin, deg (55) | 88.8 | 86.3 | 80.7 | 99.4 | 98.7 | 78.6 |
| Shaper phase margin, deg (55) | 84.5 | 86.3 | 85.8 | 86.3 | 85.3 | 85.6 |
| Bias start-up, us (2) | 0.45 | 0.51 | 0.53 | 0.47 | 0.60 | 0.45 |
| Hold reference start-up, us (2) | 0.76 | 0.21 | 0.60 | 0.97 | 0.37 | 0.22 |
| Voltage across Rpz, mV (own, 10) | 4.1 | -4.6 | 1.7 | 6.6 | 3.2 | -6.8 |
| Tail 2 us after the charge, % (own stretch, 1) | 0.25 | 0.19 | 0.89 | -0.20 | 1.43 | -0.26 |
| Gain memory, 4 fC 2 us after 16 fC, % (own, 2) | 1.16 | 1.18 | 1.95 | 0.54 | 0.44 | 1.04 |
| Smallest Vds - Vdsat at rest, mV (own, 50) | 153.2 | 53.8 | 94.7 | 43.7 | 62.1 | 137.7 |
| Supply rejection, out - out_ref, e per mV (own, 400) | 266 | 324 | 359 | 443 | 371 | 358 |
| Supply rejection, out alone, e per mV (own stretch, 400) | 960 | 1046 | 1085 | 1112 | 1180 | 929 |
| Held input against its active level, mV | -4.5 | -2.6 | -7.0 | -2.4 | +2.0 | -9.8 |
| Pulse 10 us after enable on the strip against a settled strip, % (own, 5) | | | | | +0.10 | -2.75 |
| Shift of out's rest level at that pulse, fC (own, 0.5) | | | | | -0.35 | 0.96 |

The smallest Vds - Vdsat is that of the shaper's sink XMsink at every crossing but ss_cold_fast_passives, where
it is the follower's sink XMfsink. The held input is read at the crossing's own temperature.

## What misses

Every binding figure holds at the six crossings. The rows of the project that the sign-off runs at two crossings
of record (ss_low_hot and ff_high_cold, through `at` on the slow and fast corners) read here as in the sign-off.
The figures that miss:

- At ff_high_cold the held input sits 9.8 mV below its active level, and out's rest level 10 us after enable on
  the strip lies 0.96 fC below its settled level, against 0.5 fC. The row input_hold_fast_cold guards this case
  and is on the pending list. The pulse itself reads 2.75% low there, within 5%.
- At ss_cold_fast_passives out - out_ref reads 443 e per mV against 400, and the follower's sink keeps 43.7 mV of
  Vds - Vdsat against 50 (fast passives set out lower there). No row covers this crossing.
- The tail 2 us after the charge is 1.43% at ss_low_hot (stretch, 1%). With the passives slow and the peaking
  time near 300 ns the pulse's own decay is that slow, as at ss_cold.
- Supply rejection on out alone misses 400 e per mV everywhere (929 to 1,180), because out's rest level follows
  vdd. out - out_ref is the figure a discriminator sees.

One case outside the six, fast transistors and passives at -20 C and 1.08 V (ff_high_cold with the row
pz_voltage_low_supply's supply), gave -10.7 mV across Rpz on 9291347. It reads -9.5 mV on da10845 (`signoff sim`
of a scratch configuration with that corner, pulse testbench).
