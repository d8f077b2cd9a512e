# Aarix

Aarix is a one-channel charge-sensitive readout for silicon microstrip detectors in IHP SG13G2 at 1.2 V. A
folded-cascode charge amplifier with one wide PMOS input integrates the strip charge on a MIM feedback capacitor, a
pole-zero-cancelled CR-RC shaper turns the step into a pulse that peaks near 250 ns, and a source follower drives
the 200 fF input of a discriminator. A beta-multiplier bias with a power-down pin, a charge-injection test mode and a
small power-pulse sequencer complete the channel. Its main figure is the equivalent noise charge, specified at 450 e
rms or less at 10 pF and 250 ns peaking.

This release is a first cut: every block exists at transistor level and works at the typical corner, and the
sign-off runs every testbench at the three corners. What is not met yet is listed in `signoff/pending`.

## Block diagram

```
             vcal
              |
          [inject]--+        +--Cf 176f-------------------+
                    |        +--Rf (triode PMOS on vgf)---+
 in --(detector)----+--------+--[ csa: M1 + folded cascode ]--+-- csa_out --Rs--(C1 || Rpz)--+--[ shaper amplifier, R2 || C2 ]--+-- sh_out --[ NMOS follower ]-- out (200 fF)
                             ^ settle switch across Cf        |                                B                                  |
                     replica M1r -> vrep                      +-- Cout
                     hold (microamp M1 replica) -> in while powered down
 [ bias ] currents, vgf, power-down
 [ sequencer ] clk rst_n enable test -> bias_en, settle, inject, ready
```

| Block | File | Sign-off cell |
|---|---|---|
| Bias | `blocks/bias.spice` | bias |
| Charge amplifier | `blocks/csa.spice` | in core |
| Injection | `blocks/inject.spice` | in core |
| Core (charge amplifier and injection) | `blocks/core.spice` | core |
| Shaper and follower | `blocks/shaper.spice` | shaper |
| Sequencer | `rtl/sequencer.sv`, synthesised to kit cells | sequencer |
| Channel and top level | `blocks/channel.spice`, `blocks/aarix.spice` | included by the testbenches |

## Ports

| Port | Direction | Function |
|---|---|---|
| in | analog input | Detector strip; positive charge gives a positive pulse at out |
| out | analog output | Shaped pulse into 200 fF |
| vcal | analog input | Calibration line; a 160 mV step injects 4 fC while inject is high |
| clk | digital input | 40 MHz chip clock |
| rst_n | digital input | Asynchronous reset, active low |
| enable | digital input | Power-pulse enable, asynchronous to clk |
| test | digital input | Selects charge injection for this channel |
| ready | digital output | High once the channel has settled after enable |
| vdd, vddd, vss | supply | Analog 1.2 V, digital 1.2 V, ground |

## Results

Copied from spec/table.md of `.ci/run` on a clean clone of commit 00223c4 (build/signoff/aarix/spec/table.md). Every figure is from a schematic simulation; no block is drawn yet. "Worst" names the corner where it was read; rows marked "not measured" have no testbench yet and are on the pending list.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ENC at 10 pF, 250 ns peaking, from transistor .noise | at most 450 | 439.52 | e | ff_hot | 315.44 | 439.52 | met on the schematic |
| Peaking time before trim, from a transistor transient | at least 190, at most 320 | 209.82 | ns | ff_hot | 209.82 | 285.9 | met on the schematic |
| INL from 0.5 to 16 fC against a best-fit line, share of full scale | at most 3 | 0.43341 | % | ff_hot | 0.08239 | 0.43341 | met on the schematic |
| Nominal 4 fC injection against a 4 fC current pulse at 10 pF, before trim | at most 15 | 10.131 | % | ss_cold | 0.42034 | 10.131 | met on the schematic |
| 4 fC pulse 10 us after enable against its settled amplitude | at most 5 | 0.19251 | % | ff_hot | 0.11341 | 0.19251 | met on the schematic |
| Active power at typical, whole circuit with transistor-level sequencer, counter running | at most 1.5 | 0.84928 | mW | tt | 0.84928 | 0.84928 | met on the schematic |
| Supply current while powered down, clock running, transistor-level sequencer | at most 5 | 4.3849 | uA | ff_hot | 2.0008 | 4.3849 | met on the schematic |
| Model central-strip ENC against the transistor strip bench | at most 15 |  | % |  |  |  | not measured |
| Charge gain of the whole circuit at typical | at least 6.8, at most 9.2 | 8.0182 | mV/fC | tt | 8.0182 | 8.0182 | met on the schematic |
| Charge gain of the whole circuit at every corner | at least 6, at most 10 | 7.5773 | mV/fC | ss_cold | 7.5773 | 8.0182 | met on the schematic |
| Charge gain over fixed-seed mismatch samples | at least 6, at most 10 | 8.0505 | mV/fC | tt sample 3 | 7.9869 | 8.0505 | met on the schematic |
| Charge amplifier loop phase margin, worst of 0, 10 and 20 pF | at least 55 | 76.838 | deg | ff_hot | 76.838 | 93.539 | met on the schematic |
| Shaper amplifier loop phase margin | at least 55 | 85.966 | deg | tt | 85.966 | 86.772 | met on the schematic |
| Bias start-up, worst of power-down release and supply ramp | at most 2 | 0.5082 | us | tt | 0.48432 | 0.5082 | met on the schematic |
| Self-checking sequencer bench failures | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset of the gate-level netlist in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing violations of the sequencer in the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow corner with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the fast corner with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Signal-to-noise with 4 fC on the central strip, from transistors | at least 50 | 31.537 |  | tt | 31.537 | 31.537 | missed on the schematic (stretch) |
| ENC slope from 0 to 20 pF | at most 20 | 13.959 | e/pF | tt | 13.959 | 13.959 | met on the schematic (stretch) |
| 4 fC pulse 10 us after enable against its settled amplitude, with vddd 0.24 V below vdd | at most 5 | 0.1999 | % | ff_hot vddd=1.08 | 0.1999 | 0.1999 | met on the schematic |
| 4 fC on the central strip 10 us after enable against its settled amplitude, after a long power-down | at most 5 | 0.2394 | % | ff_hot | 0.12256 | 0.2394 | met on the schematic |
| powered-down input level against the active one; a few mV above it, Rf saturates after wake-up on a strip | at least -30, at most 5 | -20.245 | mV | ff_hot | -20.245 | -7.3236 | met on the schematic |
| signal-to-noise with 4 fC on the central strip at every corner (stretch) | at least 50 | 27.237 |  | ff_hot | 27.237 | 36.282 | missed on the schematic (stretch) |

The active-power row reads the supply from 1.2 to 1.7 us after enable, inside the 3 us settle phase, where the
bias filters are still charging. Once settled, the analog supply draws 1.14 mW at tt, 1.01 mW at ss_cold and
1.27 mW at ff_hot (settled_analog_mw of the wake testbench, 24 to 25.9 us, in the same run); the sequencer's
supply is not in that figure.

## Layout

The core (charge amplifier and injection, `blocks/core.spice`) is drawn. Its transistors and capacitors are the
kit's PCells, each made by KLayout in batch (`layout/pcell.py`), and `layout/core.py` places and wires them by
coordinates with gdstk. Every size is read from `blocks/csa.spice` and `blocks/inject.spice`, so a changed
device is redrawn by `make layout`. The bias legs, filters and control levels (`core_bias`) are not drawn yet.

![core layout](doc/core_layout.png)

M1 and its replica share one diffusion of 12.5 um fingers with M1r's ten fingers in the centre and a tied-off
dummy at each end. The folding sink is split the same way around M2r. The NMOS sit in ptap rings, the PMOS share
one N-well with ntap strips along the rows. The input node runs as one Metal2 strap over the gate bars of M1 and
goes straight up to the top plates of Cf and Cinj, and vcal leaves the injection switch upwards, away from it.

Magic extracts one transistor a finger (236 for the core, against 17 in the schematic). With that netlist the pulse
testbench took 13.9 s at tt, against 5.3 s on the schematic. Gates bent over the active to join the fingers are not
allowed (Gat.f), so `layout/fingers.py` merges the parallel fingers of Magic's netlist back into multi-finger
devices, with the summed widths and junction areas and every wiring capacitor kept, and the pulse testbench takes
7.1 s. Both configurations simulate that netlist (`extracted` in their `[[cell]]`), and `signoff/core.toml` signs
off the core alone: DRC, LVS, the extraction and the charge step at csa_out (`benches/core_step.sp`).

Note that PSP does not treat the two forms alike. One device of 160 fingers has about 7% less gate capacitance
than 160 devices of one finger at the same bias, and the charge gain of the pulse testbench reads 8.41 mV/fC on
the merged netlist and 7.94 mV/fC on Magic's. The merged form is the one the schematic uses.

| figure | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| csa_step_mv_per_fc (core_step, at least 3.5, at most 5.5) | 4.36 | 4.05 | 4.48 | mV/fC |

The planted layout fault of that configuration (`tests/faults/open_feedback_plate.patch`) leaves the top plate of
Cf off the input strap, which LVS must catch. `make picture` redraws `doc/core_layout.png` from the built GDS.

## Commands

A typical-corner demonstration of the channel (pulse response, noise and the power-up sequence through the
sequencer):

    make demo

The tests and the whole sign-off, as CI runs them:

    make check

`make check` runs the pytest suite of the measurement scripts and the strip generator, then
`signoff run signoff/core.toml` and `signoff run signoff/aarix.toml`. One testbench at one corner is `make bench-pulse CORNER=ss_cold`.

## Required tools

The checkout needs ngspice 45 with OSDI and the Icarus Verilog co-simulation (`ivlng`), Yosys with `read_slang`,
Icarus Verilog, Python 3 with pytest, gdstk and KLayout's Python module, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off
command. Only a last line of `SIGNOFF PASS` from `signoff run` means that the design is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list.

## CI time

`.ci/run` on a clean clone of commit 00223c4 took 422 s in all (7.0 min), with the sign-off's runs in parallel on 8 cores, and ended SIGNOFF OPEN: 16 of 22
spec items passed, and the six open ones (model, logic bench, reset test and the three flow rows) are on
`signoff/pending`. Each testbench's time per corner is the wall time of its ngspice run in that sign-off (from the run folder's deck to its log), under the load of the other runs.

| Testbench | tt | ss_cold | ff_hot | Other runs |
|---|---|---|---|---|
| bias | 13 s | 12 s | 10 s | - |
| enc | 28 s | 20 s | 28 s | - |
| hold | 2 s | 2 s | 3 s | - |
| inject | 9 s | 8 s | 9 s | - |
| inl | 46 s | 40 s | 43 s | - |
| power | 296 s | 318 s | 316 s | - |
| pulse | 6 s | 6 s | 8 s | tt_sample_1 5 s, tt_sample_10 6 s, tt_sample_2 5 s, tt_sample_3 5 s, tt_sample_4 7 s, tt_sample_5 5 s, tt_sample_6 6 s, tt_sample_7 5 s, tt_sample_8 5 s, tt_sample_9 5 s |
| stability | 24 s | 16 s | 33 s | - |
| strip | 83 s | 85 s | 90 s | - |
| wake | 146 s | 143 s | 164 s | ff_hot_vddd_1.08 171 s |
| wake_strip | 221 s | 220 s | 224 s | - |
