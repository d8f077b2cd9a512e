# Model of the readout channel

The model describes the channel the way "Noise Performance Modeling of Silicon Microstrip Detectors and of Their
Readout Amplifiers" (Gasior, Kucewicz, Zalewska) describes a readout amplifier in its section "Readout Amplifier
Model": a noise line ENC = alpha + beta*Cd, an input capacitance, one noisy series resistor, an ideal charge
amplifier with Cf and an ideal CR-RC. We fit it at one corner from short simulations of the blocks, use it to
predict the charge gain and the peaking time, and put it on the same nine-strip network as the transistor strip
testbench. `tools/model.py` holds the equations and the decks, and `tests/test_model.py` tests them.

## Equations

The ENC line comes from transistor .noise of the channel at Cd = 0 and 20 pF. Each ENC is the output rms noise
over the output amplitude of a 4 fC pulse from a transient at the same Cd, as in the enc testbench. From the
paper's equations (2), (10c) and (11), with beta in C/F, e Euler's number, tau the peaking time and T the corner's
temperature:

    ENC  = alpha + beta*Cd
    Cin  = alpha/beta - Cf
    R_N  = 2 beta^2 tau / (e^2 k T)

Note that the paper's Cin is a noise figure. It carries the parallel noise too, since the paper sets the current
noise to zero, so it is not the capacitance that the input shows to a signal (18 pF at tt, M1's Miller-multiplied
gate-drain capacitance included).

The strip's leakage current and bias resistor are white parallel noise. For a CR-RC of equal time constants,
equation (8) gives

    ENC^2 = e^2 tau / 8 * i^2 / q^2,   with i^2 = 2 q I_leak or 4 k T / R_bias

which is 167 e for 10 nA and 120 e for 10 MOhm at 243 ns and 27 C. The bench prints both beside the strip
figures.

The predicted pulse follows the blocks. With Rpz C1 = Rf Cf the chain from charge to out is

    v(out) = Q / Cf * C1 R2 Rpz / (Rs + Rpz) * h(t) * A_follower * Cf / (Cf + C_T / A0)

where h(t) is the impulse response of the poles R2 C2, C1 (Rs || Rpz) and the charge amplifier's closed-loop pole
C_T / (A0 wp (Cf + C_T / A0)). A0 and wp are the open-loop gain and pole of the charge amplifier and C_T is the
whole capacitance at its input (detector, input and Cf). The peak of h(t) gives the gain and its time the peaking
time.

## How the testbench gets its parameters

The `model` testbench is a command (`python3 tools/model.py`) that signoff runs once at tt. Every deck it writes
includes the corner's header and the cells (the extracted core and the schematics of bias, level_shift, core_bias
and shaper), and it runs ngspice on one thread for each.

| Deck | Circuit | What it gives |
|---|---|---|
| channel | the channel as in the enc testbench | operating levels, the follower's gain v(out)/v(sh_out) at 650 kHz, the small-signal voltages of the input network at 30 kHz (Rpz), a 4 fC pulse at 0, 10 and 20 pF, .noise at 0, 10 and 20 pF |
| blocks | Cf, C1 and C2 as drawn, Rs and R2, the Rf device and the Rpz device | capacitances from ac at 1 MHz, resistances from 10 mV at their levels, and the current of Rf and Rpz against the voltage across them at the gate level vgf |
| open_loop | the channel with fb held at csa_out's level by 1 MH and at ac ground by 1 F | the charge amplifier's open-loop gain at 650 kHz (one pole fitted through it) and the input capacitance |
| model_strip | the amplifier model on each of the nine strips of build/strip/strip_network.spice | the model's central-strip ENC, from .noise and a 4 fC transient at node q |
| strip | benches/strip.sp with absolute includes | the transistor central-strip ENC, the same way |

The sizes of Cf and of the Rf device come from the core's netlist (the cap_cmim and the PMOS on vgf between in and
fb), and those of Rs, C1, C2, R2 and Rpz from the shaper's. A change of a block therefore moves the model in the
same run. The open-loop gain A0 is the paper's k_u. The amplifier model on the strips has a flat gain of A0.

A lumped line alpha + beta*Cd with the leakage and bias terms misses the central strip by over 20%, because only
part of the charge crosses the coupling capacitors and the metal strip adds series noise. That is why the
amplifier model runs on the strip network itself.

## Figures at tt

From `signoff sim signoff/aarix.toml model --corner tt` on commit 862a0e2 (2 min 3 s on one core). The same
testbench run by `make records` on 2f89fb5 printed the same figures.

| Figure | Model | Transistors |
|---|---|---|
| Central-strip ENC, 4 fC at node q | 746.9 e | 752.3 e |
| Model against transistors (row model_agreement, at most 15%) | 0.72% | |
| alpha, beta | 190.2 e, 14.26 e/pF | |
| Cin (noise), R_N | 13.16 pF, 82.9 Ohm | |
| Open-loop gain, pole, input capacitance | 621, 1.07 MHz, 18.2 pF | |
| Leakage and bias terms at 243 ns | 167.4 e, 120.4 e | |
| Charge gain at 10 pF | 8.91 mV/fC | 8.44 mV/fC (5.6%) |
| Peaking time at 10 pF | 244.1 ns | 243.2 ns (0.4%) |
| Neighbour strip against the central one | 12.4% | 12.7% |

The block values of that run were Cf 176.7 fF, C1 4.40 pF, C2 0.697 pF, Rs 48.0 kOhm, R2 304.8 kOhm, Rpz 1.47
MOhm, Rf 24.2 MOhm, a follower gain of 0.876, and saturation currents of 1.16 nA for Rf and 18.3 nA for Rpz.

Our own rows hold the model to the design at tt:

| Row | Figure | Limit | Where the limit comes from |
|---|---|---|---|
| model_series_resistance | rn_ohm | at most 168 Ohm | the specification's stretch slope of 20 e/pF at 250 ns and 27 C |
| model_enc_0pf | alpha_e | at most 250 e | 450 e at 10 pF less 10 pF at 20 e/pF |
| model_gain | gain_error_pct | at most 15% | the typical gain window, 6.8 to 9.2 mV/fC, is 8 mV/fC within 15% |
| model_peaking | peaking_error_pct | at most 8% | the plan gives the charge amplifier's rise about 20 ns of 255 ns |

The planted fault `tests/faults/core_bias_reference_width.patch` draws the core bias's reference diode four times
too wide. In runs on commit 862a0e2 the supply current fell from 1.03 to 0.36 mA, beta rose to 23.1 e/pF and R_N
to 258 Ohm, so model_series_resistance fails. The model still agrees with the transistors there (905 against 901 e).

An earlier version gave the strip model's amplifier the fitted pole as well. It put the central strip at 662 e
(12% below the transistors), because the input then turns resistive above the pole and more charge goes to the
neighbours. The paper's flat gain is what the testbench uses.

## Records

Records too long for CI use the model fitted at tt, and are written to `doc/records/` by `make records`
(`make records-enc`, `records-rate` and `records-recovery` one at a time). Each first runs the model testbench
through signoff to get the corner's header and cells, then fits the model again in its own folder under
build/records/. A record names the command and commit that made it, and a failed run writes its error into the
record and stops make.

| Record | What is simulated | Criterion |
|---|---|---|
| enc.md | the model line from 0 to 30 pF, transistor .noise at 0, 10, 20 and 30 pF | none, a table |
| rate.md | 4 fC pulse trains through the behavioural chain | the highest rate whose last pulse peaks within 5% of a lone pulse from the quiet baseline, steady to 0.5% |
| recovery.md | 16 fC, then 4 fC after a delay, through the behavioural chain | the shortest delay from which the 4 fC pulse stays within 5% of a lone one |

The behavioural chain is an ngspice deck of ideal parts: the charge amplifier as one pole with its input
capacitance, Cf, and a current source that follows the measured current of the Rf device against its voltage, so
that it saturates near 1.2 nA like the device. Rs, C1 and the same kind of source for Rpz feed an ideal
inverting amplifier with R2 and C2, followed by the follower's gain. A large pulse therefore lets csa_out return
as a ramp, and a fast train shifts its level until the mean current through Rf matches the charge. No transistor
run checks the rate and recovery records yet.

The records of `make records` on commit e32e8c0, after the core bias change of the design review's R24 (about
4 minutes on one core, the model testbench included), give:

| Record | Result |
|---|---|
| ENC at 30 pF | 618 e on the model line against 641 e from transistor .noise (the line is 5.4% high at 10 pF) |
| Highest steady rate at 4 fC | 253 kHz, a mean current of 1.0 nA against Rf's 1.16 nA saturation; above it csa_out walks away |
| Recovery after 16 fC | a 4 fC pulse is within 5% from 2 us on, while csa_out ramps back over 31 us |
