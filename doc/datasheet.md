# Aarix datasheet

Aarix is one readout channel for a silicon microstrip detector, built in IHP SG13G2 and run from 1.2 V. A
charge amplifier with one wide PMOS input integrates the strip charge on a 176 fF MIM capacitor, a
pole-zero-cancelled CR-RC shaper turns the step into a pulse that peaks near 250 ns, and an NMOS source follower
drives the 200 fF input of a discriminator. The noise is 335 e rms at 10 pF and 27 C, and at most 405 e at any
corner. A small sequencer powers the channel up on the chip's power-pulse enable, and a charge-injection switch lets
a tester check the channel without a detector.

Every figure in this datasheet comes from one sign-off run, `make signoff` on commit da10845 (`signoff run
signoff/core.toml`, SIGNOFF PASS, and `signoff run signoff/aarix.toml`, SIGNOFF OPEN with the two hold-window
rows on the pending list), unless it names another. The curves are drawn from that run's folders by `tools/plots.py`, and
[doc/results.md](results.md) lists every row of the run.

## Block diagram

```
             vcal
              |
          [inject]--+        +--Cf 176f-------------------+
                    |        +--Rf (triode PMOS on vgf)---+
 in --(detector)----+--------+--[ csa: M1 + folded cascode ]--+-- csa_out --Rs--(C1 || Rpz)--+--[ shaper amplifier, R2 || C2 ]--+-- sh_out --[ NMOS follower ]-- out
                             ^ settle switch across Cf        |
                     replica M1r -> vrep                      +-- Cout
 [ rest-level replica of the shaper amplifier and follower, no signal ] -- out_ref
 [ bias ] currents, vgf, power-down; [ hold reference ] always on
 [ sequencer ] clk rst_n enable test -> bias_en, settle, inject, ready
```

The input device M1 (2000/0.35 um, about 750 uA) has its source on vdd, and a replica at 1/16 of its current sets
the level at which the shaper's input runs, so that Rpz sees the same voltages as Rf. While the channel is powered
down, an always-on reference of about 1.7 uA holds the input within a few mV of its active level, so the strip
does not have to be recharged through Rf at wake-up. Out then rests within 0.45 fC of its settled level 10 us
after enable on the strip, and a pulse reads within 1.0% of its settled amplitude, at the three corners and at
ss, 1.08 V, 85 C.

## Ports

| Port | Direction | Function |
|---|---|---|
| in | analog input | Detector strip; positive charge (holes) gives a positive pulse at out |
| out | analog output | Shaped pulse into 200 fF, 7.6 mV/fC at typical |
| out_ref | analog output | out's rest level with no signal, into 200 fF; refer the discriminator's threshold to it |
| vcal | analog input | Calibration line, at 0 V at rest; a step of 160 mV from 0 V injects 4 fC through 25 fF while inject is high. The switch is one NMOS on vddd, so a step from a higher level injects less charge, and at the slow corners can fail the injection row. |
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
| Load at out and at out_ref | 200 fF each |
| Clock | 40 MHz |

The source of M1 is vdd, so the detector must return to vdd. With the detector on ground, the ripple sits across
the detector capacitance and the charge amplifier takes Cd times the ripple as signal, 62,400 e for each millivolt
at 10 pF. The psrr testbench with the detector on ground reads 85,400 e per mV at 708 kHz at tt (a scratch copy of
`benches/psrr.sp` with the detector on ground, commit 2a64046), since the shaper's response to a sine at its worst
frequency lies above its peak response to a step.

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

The curve shows out from enable on, with 4 fC at 10 us and 25 us. While powered down, out sits near vdd. It
falls once the bias starts, swings while the input and the shaper find their levels in the settle phase, and
rests at its baseline from about 3 us on. 10 us after enable the pulse is within 0.02 to 0.28% of its settled
amplitude over the corners (limit 5%). On the nine-strip network after a long power-down, against a second channel
whose strip was settled from an operating point with the channel enabled, it reads 0.72 to 0.99% low at the corners
and 0.10% high at ss, 1.08 V and 85 C, and out rests 0.29 to 0.45 fC (as charge at the input) below its settled
level, -0.35 fC at ss, 1.08 V and 85 C.

## Results

The table gives each binding figure of the specification over the three sign-off corners (tt at 1.2 V and 27 C,
ss_cold at 1.08 V and -20 C, ff_hot at 1.32 V and 85 C) and, where a row asks for it, over fixed-seed mismatch
samples. Transistor figures simulate the drawn core from its extraction (capacitance only, fingers merged) with
every other block from its schematic. The full table with every own and stretch row is in doc/results.md,
generated from the same run.

| Figure | Limit | ss_cold | tt | ff_hot | Unit | Netlist |
|---|---|---|---|---|---|---|
| ENC at 10 pF, 250 ns, transistor .noise | at most 450 | 287.7 | 335.0 | 405.2 | e rms | extracted core |
| Peaking time before trim | 190 to 320 | 284.9 | 243.5 | 206.7 | ns | extracted core |
| INL, 0.5 to 16 fC, share of full scale | at most 3 | 0.09 | 0.08 | 0.12 | % | extracted core |
| Charge gain of the whole circuit (wake testbench) | 6 to 10 (6.8 to 9.2 at tt) | 7.25 | 7.60 | 7.72 | mV/fC | extracted core |
| Injection of 4 fC against a 4 fC current pulse | at most 15 | 12.7 | 2.9 | 6.7 | % | extracted core |
| Pulse 10 us after enable against its settled amplitude | at most 5 | 0.28 | 0.17 | 0.02 | % | extracted core |
| The same on the strip network, against a settled strip | at most 5 | 0.96 | 0.99 | 0.72 | % | extracted core |
| Active power, counter running | at most 1.5 at tt | | 1.314 | | mW | extracted core |
| Supply current while powered down, clock running | at most 5 | 2.58 | 2.74 | 3.82 | uA | extracted core |
| Charge amplifier phase margin, worst of 0, 10 and 20 pF | at least 55 | 95.7 | 87.1 | 82.7 | degrees | extracted core |
| Bias start-up | at most 2 | 0.51 | 0.51 | 0.49 | us | schematic |
| Model central-strip ENC against transistors | at most 15 at tt | | 1.17 | | % | model and extracted core |
| Supply rejection, out - out_ref (own row) | at most 400 | 294 | 283 | 351 | e per mV | extracted core |
| Smallest Vds - Vdsat of the signal path at rest (own row) | at least 50 | 61.6 | 103.5 | 82.8 | mV | extracted core |
| ENC slope, 0 to 20 pF (stretch) | at most 20 at tt | | 14.4 | | e/pF | extracted core |
| Signal-to-noise, 4 fC on the central strip (stretch) | at least 50 at tt | 37.7 | 32.7 | 27.8 | | extracted core |

Over ten fixed-seed mismatch samples at each corner the charge gain stays within 7.58 to 7.65 mV/fC at tt. The sequencer's
testbench and reset test found no failure and no unknown, and in the stock OpenROAD flow it routes with no
violation, with 23.2 ns of setup slack at the slow corner and 0.13 ns of hold slack at the fast one
(`doc/flow.md`).

The ENC is a .noise figure of the static channel. ngspice has no periodic noise analysis, and the sequencer's clock
is gated once ready is high, so the channel is static while it takes data.

## Noise and the model

![ENC against detector capacitance](plots/enc.png)

The channel's noise follows the line of "Noise Performance Modeling of Silicon Microstrip Detectors and of Their
Readout Amplifiers" (section "Readout Amplifier Model"), ENC = alpha + beta Cd, which the model testbench fits
at tt from transistor .noise at 0 and 20 pF. The model then stands for the amplifier on the nine-strip network
of the strip testbench (10 cm strips, 10 nA and 10 MOhm each), and its central-strip ENC is compared with nine
transistor channels on the same network. `doc/model.md` gives the equations and how each parameter is simulated.

| Model parameter at tt | Model | Transistors |
|---|---|---|
| alpha (ENC at 0 pF) | 207.0 e | |
| beta (slope) | 14.43 e/pF | |
| Cin = alpha/beta - Cf | 14.2 pF | |
| R_N = 2 beta^2 tau / (e^2 k T) | 85.1 Ohm | |
| Central-strip ENC, 4 fC at the centre of strip 5 | 755.4 e | 764.4 e (1.17% apart) |
| Charge gain at 10 pF | 7.99 mV/fC | 7.61 mV/fC |
| Peaking time at 10 pF | 246.3 ns | 243.5 ns |
| Leakage (10 nA) and bias resistor (10 MOhm) terms | 167.6 e and 120.5 e | |

The central-strip ENC is about twice the ENC at 10 pF, because only part of the charge crosses the coupling
capacitors to the strip's end and the 30 Ohm/cm metal line adds series noise of its own. The signal-to-noise
ratio on the strip is 32.7 at tt, against the stretch target of 50. The detector alone limits it to about 55.
On the model's line, ENC reaches 618 e at 30 pF, against 641 e from transistor .noise (`make records` on
commit e32e8c0, `doc/records/enc.md`).

## Pulse shape and linearity

![pulse at 4 and 16 fC](plots/pulse.png)

![INL residuals](plots/inl.png)

The charge gain at out is 7.60 mV/fC at tt and 7.23 to 7.74 mV/fC over the corners, with the peaking
time between 207 and 285 ns (slow passives make it longest). A 16 fC pulse stays linear within 0.12% of
full scale, and its gain lies 0.95 to 1.26% above the gain at 1 fC (the row bounds either sign, limit 2%). With Rpz set for the
charge amplifier's real feedback pole, a 4 fC pulse is back within 0.01% of its peak 2 us after the charge at tt
and within 0.68% at ss_cold, where the passives are slowest, and within 0.99% over the mismatch samples of all
three corners. A 4 fC pulse 2 us after a 16 fC pulse, with the 16 fC response subtracted, reads 0.84%, 0.67% and
1.99% above a lone one at tt, ss_cold and ff_hot (pileup testbench, limit 2%).

## Supply rejection

![supply rejection](plots/psrr.png)

With the detector returned to vdd, a ripple on vdd appears between out and out_ref as 283, 294 and 351 electrons
at the input for each millivolt at tt, ss_cold and ff_hot, at the worst frequency from 10 kHz to 10 MHz (limit
400). Refer the discriminator's threshold to out_ref: out alone follows vdd below the band, and reads 981 to 1,043
e per mV. In the band M1's gate-drain overlap sees the ripple between the input and the fold node, and the core
bias lets the fold node follow 92.5% of it, where the overlap's charge cancels the ripple current of the folding
sink's output conductance. At the six crossings of the ranges out - out_ref reads 266 to 443 e per mV
(`doc/crossings.md`).

At rest out - out_ref is -0.8, -4.3 and +2.4 mV at tt, ss_cold and ff_hot, at most 0.6 fC at the input.

## Recovery after large pulses and rate

The feedback device Rf is a triode PMOS that carries at most about 1.2 nA (1.16 nA at tt). A large pulse
therefore leaves csa_out as a ramp, and the pole-zero cancellation does not hold meanwhile. Both figures below
come from the model's behavioural chain at tt, which carries the measured current of Rf and Rpz against their
voltage (`make records` on commit e32e8c0, `doc/records/rate.md` and `doc/records/recovery.md`). No transistor
run checks them.

| Figure at tt, 10 pF | Value | Criterion |
|---|---|---|
| Recovery after 16 fC | 2 us | a 4 fC pulse after that delay, and at every later delay, peaks within 5% of a lone one |
| Return of csa_out after 16 fC | 31 us | csa_out within 1% of its 71 mV step |
| Highest steady rate of 4 fC pulses | 253 kHz | the last pulse of a train within 5% of a lone one and steady, csa_out settled |

Above about 250 kHz of 4 fC pulses the mean input current exceeds what Rf carries, and csa_out walks away from
its rest.

## Layout

![core layout](core_layout.png)

The core (charge amplifier and injection) is drawn with the kit's PCells placed by gdstk. It covers 10,304 um2,
is DRC-clean and LVS-matched, and its extraction is what every transistor figure above simulates. The bias, the
core's bias legs and filters, the shaper and the sequencer are simulated from their schematics and are not drawn.
The simulated netlist merges Magic's per-finger devices into one finger with m for the count, so that it keeps the
kit's gate-drain fringe of every finger. On it the ENC at 10 pF and ff_hot is 405.24 e and the gain 7.740 mV/fC,
against 405.26 e and 7.740 mV/fC on Magic's own netlist (`signoff sim signoff/aarix.toml enc pulse --corner
tt,ff_hot --samples 0` on commit da10845, once with a copy of the configuration that names Magic's netlist).

## Unmet figures

Every binding row of the specification is met in the run named above, and so is every own row but the two
windows of the hold. The figures below are not met, and each is on the pending list with its reason.

| Figure | Target | Reached | Why |
|---|---|---|---|
| Held input against its active level, 10 mismatch samples at each corner (own row) | -7 to +3 mV | -11.9 to +3.6 mV | the window keeps the wake-up shift of out within 0.5 fC, and the hold device's mismatch (3.4 mV sigma) exceeds it; a slow baseline holder is not built |
| The same at ff, 1.32 V, -20 C (own row) | -6.5 to +0.5 mV | -9.8 mV | the hold reference's mix leaves about 6 mV between the cold, high-supply and hot, low-supply crossings |
| Signal-to-noise on the central strip (stretch) | at least 50 | 32.7 at tt, 27.8 at ff_hot | the detector alone limits it to about 55 through charge division and the metal line's noise |
| Gain change from 0 to 20 pF (own stretch row) | at most 5% | 14.5 to 19.2% | csa_out drives Rs and C1 directly, and no buffer is built |
| Neighbour strip against the central one (own stretch row) | at most 8% | 12.7 to 15.0% | the same cause as the gain change |
| Supply rejection on out alone (own stretch row) | at most 400 e/mV | 981 to 1,043 e/mV | out's rest level follows vdd through b; out - out_ref meets 400 |
| Tail 2 us after a 4 fC pulse at two crossings (own stretch target) | at most 1% | 1.64% at ss, 1.08 V, 85 C and 1.06% at ff, 1.32 V, 85 C with slow passives (`doc/crossings.md`, commit 9291347) | the slow passives put the peaking time near 300 ns, and the pulse decays that slowly of itself |

The recovery and rate figures come from the model alone, and the noise of a clocked circuit is not simulated.
