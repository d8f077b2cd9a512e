# Aarix datasheet

Aarix is one readout channel for a silicon microstrip detector, built in IHP SG13G2 and run from 1.2 V. A
charge amplifier with one wide PMOS input integrates the strip charge on a 176 fF MIM capacitor, a
pole-zero-cancelled CR-RC shaper turns the step into a pulse that peaks near 250 ns, and an NMOS source follower
drives the 200 fF input of a discriminator. The noise is 316 e rms at 10 pF and 27 C, and at most 381 e at any
corner. A small sequencer powers the channel up on the chip's power-pulse enable, and a charge-injection switch lets
a tester check the channel without a detector.

RUNSENTENCE

## Block diagram

```
             vcal
              |
          [inject]--+        +--Cf 176f-------------------+
                    |        +--Rf (triode PMOS on vgf)---+
 in --(detector)----+--------+--[ csa: M1 + folded cascode ]--+-- csa_out --Rs--(C1 || Rpz)--+--[ shaper amplifier, R2 || C2 ]--+-- sh_out --[ NMOS follower ]-- out
                             ^ settle switch across Cf        |
                     replica M1r -> vrep                      +-- Cout
 [ bias ] currents, vgf, power-down; [ hold reference ] always on
 [ sequencer ] clk rst_n enable test -> bias_en, settle, inject, ready
```

The input device M1 (2000/0.35 um, about 750 uA) has its source on vdd, and a replica at 1/16 of its current sets
the level at which the shaper's input runs, so that Rpz sees the same voltages as Rf. While the channel is powered
down, an always-on reference of about 1.9 uA holds the input a few millivolts below its active level, so the strip
does not have to be recharged through Rf at wake-up.

## Ports

| Port | Direction | Function |
|---|---|---|
| in | analog input | Detector strip; positive charge (holes) gives a positive pulse at out |
| out | analog output | Shaped pulse into 200 fF, 8.4 mV/fC at typical |
| vcal | analog input | Calibration line; a step of 160 mV injects 4 fC through 25 fF while inject is high |
| clk | digital input | 40 MHz chip clock |
| rst_n | digital input | Asynchronous reset, active low |
| enable | digital input | Power-pulse enable, asynchronous to clk |
| test | digital input | Selects charge injection for this channel |
| ready | digital output | High once the channel has settled after enable |
| vdd | supply | Analog 1.2 V |
| vddd | supply | Digital 1.2 V (sequencer and control inputs) |
| vss | supply | Ground and substrate |

## Operating conditions

| Condition | Range |
|---|---|
| vdd | 1.08 to 1.32 V |
| vddd | 1.08 to 1.32 V, independent of vdd (checked down to 0.24 V below it) |
| Temperature | -20 to 85 C |
| Detector capacitance | 0 to 20 pF, specified at 10 pF |
| Detector leakage | up to 10 nA a strip (strip testbench) |
| Detector return | vdd (backplane and strip bias decoupled to the channel's analog supply) |
| Load at out | 200 fF |
| Clock | 40 MHz |

The source of M1 is vdd, so the detector must return to vdd. With the detector on ground, vdd ripple appears
between M1's gate and source and reaches the output at about 66,000 e for each millivolt.

## Power-up sequence

The channel is powered while enable is high. enable passes a two-flop synchroniser on clk, and a low enable (or a
low rst_n) clears the synchroniser and every state flop at once, so that even a 10 ns low pulse ends in a full
restart. Once ready is high the sequencer's clock is gated off, and in power-down only the clock gate's input
toggles.

| Event | Rising clock edge after enable | Time at 40 MHz |
|---|---|---|
| bias_en and settle rise (the bias starts, the settle switch closes across Cf) | 2nd | 25 to 50 ns |
| Bias settled (bias testbench, worst corner) | | 0.5 us later |
| settle falls (the input is released) | 122nd | 3.03 to 3.05 us |
| ready rises, the sequencer's clock stops | 322nd | 8.03 to 8.05 us |
| A 4 fC pulse is within 5% of its settled amplitude | | 10 us |

The first edge is the first rising edge of clk after enable rises. inject follows test once ready is high.

![wake-up after enable](plots/wake.png)

WAKESENTENCE

## Results

The table gives each binding figure of the specification over the three sign-off corners (tt at 1.2 V and 27 C,
ss_cold at 1.08 V and -20 C, ff_hot at 1.32 V and 85 C) and, where a row asks for it, over fixed-seed mismatch
samples. Transistor figures simulate the drawn core from its extraction (capacitance only, fingers merged) with
every other block from its schematic. The full table with every own and stretch row is in doc/results.md,
generated from the same run.

RESULTSTABLE

The ENC is a .noise figure of the static channel. ngspice has no periodic noise analysis, and the sequencer's clock
is gated once ready is high, so the channel is static while it takes data.

## Noise and the model

![ENC against detector capacitance](plots/enc.png)

MODELTEXT

## Pulse shape and linearity

![pulse at 4 and 16 fC](plots/pulse.png)

![INL residuals](plots/inl.png)

PULSETEXT

## Supply rejection

![supply rejection](plots/psrr.png)

PSRRTEXT

## Recovery after large pulses and rate

RATETEXT

## Layout

![core layout](core_layout.png)

The core (charge amplifier and injection) is drawn with the kit's PCells placed by gdstk. It covers 10,281 um2,
is DRC-clean and LVS-matched, and its extraction is what every transistor figure above simulates. The bias, the
core's bias legs and filters, the shaper and the sequencer are simulated from their schematics and are not drawn.

## Unmet figures

UNMETTEXT
