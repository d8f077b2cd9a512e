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

RESULTS_TABLE

## Commands

A typical-corner demonstration of the channel (pulse response, noise and the power-up sequence through the
sequencer):

    make demo

The tests and the whole sign-off, as CI runs them:

    make check

`make check` runs the pytest suite of the measurement scripts and the strip generator, then
`signoff run signoff/aarix.toml`. One testbench at one corner is `make bench-pulse CORNER=ss_cold`.

## Required tools

The checkout needs ngspice 45 with OSDI and the Icarus Verilog co-simulation (`ivlng`), Yosys with `read_slang`,
Icarus Verilog, Python 3 with pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off
command. Only a last line of `SIGNOFF PASS` from `signoff run` means that the design is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list.

## CI time

CI_TIMES
