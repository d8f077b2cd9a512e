# Design failures

Each entry is a failure met while building Aarix, with its cause and its fix. Figures come from the run named in
the entry.

## Bias

- **Start-up never let go.** The start-up pull-up (0.15/10 um) was stronger than its detector, so it kept forcing
  about 8 uA into the reference. Fixed by making the detector a copy of the reference's NMOS diode and lengthening
  the pull-up to 0.15/20 um.
- **Beta-multiplier current spread by -30% and +42% over the corners.** The rppd corner and temperature move a plain
  beta multiplier the same way. Fixed by adding a branch that puts one NMOS Vgs across a second rppd (a current
  that falls with temperature) and mixing 36% and 64% of the two at the outputs, which holds both outputs within 2%
  of 10 uA.
- **Weak-inversion mirror ratios off by 2.7 times at ff_hot.** The diode and the sink had different lengths, so
  their thresholds differed. Fixed by building every ratio from series and parallel units of one length.
- **NMOS clamps on vgf leaked 0.5 to 3.6 nA at ff_hot,** as much as the 1 nA unit current. Fixed by removing every
  clamp from vgf; in power-down the sink itself holds vgf low.
- **A PMOS switch in the beta branch nearly turned off at ss_cold,** with its source at 0.5 V, and the outputs fell
  by 28%. Fixed with an NMOS switch.
- **A one-unit vgf generator at 1 nA took over 40 us to settle** against the gates of 26 Rf units. Fixed by 16 units
  in parallel at 16 nA, which keeps the same gate voltage and settles within 2 mV in about 7.5 us.
- **An estimated 1 uA of power-down leakage** through the 80/1 um beta-multiplier device with vdd on its drain.
  Fixed by cutting its drain with a switch; the block then draws 71 nA powered down at ff_hot.
- **The input hold's current followed supply and temperature only.** It came from a 1.05/100 um NMOS with its gate
  on vdd, which gave 1.0 uA at ss, 1.08 V and 85 C and 2.9 uA at ff, 1.32 V and -20 C while M1's current is held by
  the bias block. The held input sat +9.4 mV above its active level at the first of those crossings and -34.7 mV
  below at the second. Fixed by an always-on reference of its own (blocks/hold_reference.spice), a small copy of the
  bias block's mix of a beta-multiplier current and a Vgs-over-rppd current. The hold then sits 6.8 to 21.8 mV below
  the active input over the three corners and six crossings (`tools/crossings.sh hold` and
  `signoff sim signoff/aarix.toml hold`).
- **The first hold reference ran near zero current at ss_cold.** With 0.5 um wide reference devices the beta
  multiplier left only 2 to 26 mV across its resistor in place of about 60 mV, and its start-up pull-up (0.15/100 um)
  was as strong as the detector that should turn it off, so the start-up device stayed on and the output moved by
  20% with the supply. Seen in a deck of the reference alone, not kept in the tree. Fixed with 4/1 um reference
  devices (K = 8 by eight fingers of the same width) and a detector four times as wide as the reference diode.
- **The hold reference took 2.7 us to start at ss_cold** after its mirrors were lengthened to 4 um for matching, with
  two 0.15/100 um pull-ups in series. Fixed with one pull-up and a 1/1 um start-up device, which start it within
  1.2 us of the supply ramp (`signoff sim signoff/aarix.toml bias --corner ss_cold`, hold_startup_us).
- **Power-down current of 4.56 uA at ff_hot** against the aim of 4.5 uA (`.ci/run` on a clean clone of b370dc6).
  The hold reference drew about 3.1 uA there, 2.2 uA of it the hold current itself and 0.36 uA its mixing
  branch. Fixed by halving the mixing branch, with a 10:1 output mirror that also sets the hold current 15% lower
  and centres the held input in its window: 4.25 uA (`.ci/run` on a clean clone of 3ae27b6).
- **A deck parameter named `ln`** collides with ngspice's function of that name and breaks every kit MOS model.

## Charge amplifier

- **Mirror ratios off by about a third.** Splitting a device into fingers with ng changed its current against a
  single-finger diode of the same total width. Fixed by keeping the diodes at the finger width of their mirrors
  and trimming the reference diode until the sink carried its current.
- **ENC of 1206 e at 10 pF at tt** (`signoff sim signoff/aarix.toml enc --corner tt`, first cut). The bias gates
  were filtered by 200 kOhm of rppd with MOS capacitors, a corner near 180 kHz, so the noise of the bias block and
  of the filter resistors passed into the shaper's band, and each inverted MOS capacitor added its own channel
  noise. Fixed by 5 MOhm of rhigh with 2 to 20 pF of cap_cmim (corners of 1.6 to 16 kHz) on every bias gate of
  the core, which gave 429 e with the shaper unchanged.
- **No pulse after wake-up at ss_cold with twice the sink-gate filter capacitance.** The 40 pF on nbias_f did not
  charge through the settle bypass within the 3 us settle phase, so M2 came up starved, csa_out saturated and the
  wake testbench read 0.74 mV/fC with a 54% wake-up error (`signoff run signoff/aarix.toml` at ss_cold). Fixed by
  going back to one 20 pF capacitor and 5 MOhm, which gave 7.92 mV/fC and 0.14%
  (`signoff sim signoff/aarix.toml wake --corner ss_cold`).
- **Pull-downs on the filtered nodes leaked into the filters.** At ff_hot an off NMOS leaked nanoamperes into
  5 MOhm and moved the sink gate by about 20 mV (15% less current). Fixed by tying each filtered node to its
  diode node while powered down, so the switch sees no voltage in operation.
- **Large filter capacitors never charged within settle.** With 20 to 40 pF and 5 uA bias legs the cascode gate
  was still near 0 V after settle, and the wake gain at ff_hot was 0.17 mV/fC. Fixed by 2 to 20 pF and 10 uA legs.
- **Single-device bypass switches were too weak at ss_cold,** with gate levels between 0.44 and 0.86 V, and csa_out
  drifted from 0.60 to 0.31 V within 26 us. Fixed with transmission gates.
- **Load cascode in triode at ff_hot.** Only 0.30 V is left above csa_out there. Fixed by running the load at
  gm/ID 9.5 and setting its cascode diode so that the load sits at the edge of saturation.
- **Replica 4.6 mV off the input** once M1 was shortened to 0.35 um, from drain-induced barrier lowering, which
  moved Rf by about 13% through vgf. Fixed by trimming the replica's sink to 7.6 um (under 2 mV at every corner).
- **ENC of 511 e at ff_hot** after the core filters. The bias block's noise then reached the input through the
  shaper's unfiltered sink gate. Fixed by the same filter on that gate, bypassed while settle is high, which gave
  363 e at tt, 316 e at ss_cold and 438 e at ff_hot (`signoff sim signoff/aarix.toml enc --corner X`).
- **ENC margin of 2% at ff_hot** (439.5 e at 10 pF). The gate current of M2 dropped 10 mV across its 5 MOhm filter,
  which cost 2 to 13% of M1's current at the fast corners. Half the filter resistance with twice the capacitance
  gained only 3 e and was dropped again (see the wake-up failure at ss_cold), and 15% more current in M1 (M2 and its
  replica widened together, so vrep still follows in within 1 mV) gave 427.6 e. The drawn sink could not grow, so
  the extra current now comes from a reference diode in the core bias that is 11% narrower than the legs. About 140
  e of the rest (in quadrature) was the source follower's own white noise, which runs up to its bandwidth of several
  hundred MHz into 200 fF. Fixed by 3.7 pF of cap_cmim at out, which gave 333 e at tt, 404 e at ff_hot and at most
  404 e at the six crossings (`signoff sim signoff/aarix.toml enc --corner X`, `tools/crossings.sh enc`).
- **Load cascode in triode at ff_hot again** (Vds 84 mV against a Vdsat of 143 mV, the load device at 205 against
  221 mV). The cascoded load needs about 0.46 V with margin and only 0.29 V is left above csa_out at ff_hot.
  Fixed by one PMOS load of 128/2 um on pbias_f, with the load-cascode bias leg removed and the pbias diode and the
  ncas leg widened with it. Its Vdsat is at most 0.177 V and it keeps 113 mV of Vds - Vdsat at ff_hot. The
  cascode side of the folded cascode has only about 72 kOhm (M3's intrinsic gain of 20 times the fold node's 3.7
  kOhm), so the load's 281 kOhm lowers the open-loop gain from about 1170 to 930 at tt. That costs 4.4% of the
  charge gain and 2% of ENC, and a 4 um long load recovered only 0.5% of it (probe deck and pulse testbench on
  copies of the blocks under build/, commit 8ad90cd). The feedback pole Rf (Cf + Cin/A) slows with the gain, which
  raised the 2 us tail from 0.36 to 0.65% at tt on the schematic with a single Rf unit. Rpz at 18 units in place
  of 19 brings it back to 0.32% at tt, 0.94% at ss_cold and 0.26% at ff_hot (pulse testbench on copies of the
  blocks, commit 26244a0). On the extracted core, whose merged M1 now carries its finger fringe, Rpz of 18 units
  gives 0.35%, 0.95% and 0.38% against 0.69%, 1.25% and 0.83% for 19 (`signoff sim signoff/aarix.toml pulse
  --corner tt,ss_cold,ff_hot --samples 0` with each count, before commit e9280ad, which builds 18).
- **Folding sink at its saturation edge at ss, 1.08 V and 85 C** (0.8 mV of Vds - Vdsat, 39 mV at ss_cold, same
  probe on commit 8ad90cd). M2 runs at gm/ID 6.4 for low noise, and the fold node follows 0.6 of vdd minus the copy
  current in its divider. Raising the fold node by shortening the divider's upper rppd from 83 to 66 um gave 79 mV
  there, but M1's gate-drain voltage fell with it and the gate current through Rf moved the pz_voltage to -9.3 mV at
  tt and -16.6 mV at ff_hot with 1.08 V. Shortening M2 and every NMOS mirror to 1.5 um gave 51 mV, but -11.0 mV
  across Rpz at ff_hot with 1.08 V and 1.9 to 3.0% more ENC. Fixed in the core bias by a floor under fold_copy: a
  replica of M2 fed below its saturation current sets the level, and a common-gate sense device with a PMOS push
  holds fold_copy above it, so the fold node rises only at the slow corners. M2 keeps 66.2 mV at ss_cold and 62.2 mV
  at ss, 1.08 V, 85 C, and the row pz_voltage_low_supply moves from -6.21 to -6.44 mV (runs and figures in the
  attempts record headroom, Attempt 3, commit 0589b6a).
- **The merged core netlist dropped 200 fF of M1's gate-drain fringe.** The kit divides cfrw by ng, so one device of
  160 fingers carries the fringe of one finger. Magic's netlist, finger by finger, gave 396 e at ff_hot against
  380.7 e and 5.6% less gain. Fixed by merging the fingers into one finger with m for the count, which gives the
  same ENC and gain as Magic's netlist within 0.01% (table in the README, Layout section).

## Shaper

- **Kit devices with M, R and C prefixes** are refused, because the kit's devices are subcircuits. Every kit
  instance uses an X prefix.
- **Reference diode in deep weak inversion (gate at 0.25 V).** Its current density was misread by ten times from a
  sweep. Fixed with a 2.5/1 um diode at 4 uA/um, whose gate sits at 0.33 to 0.46 V over the corners.
- **Load current 64% high.** Short (0.5 um) NMOS mirrors in weak inversion with unequal drain voltages. Fixed with
  moderate-inversion mirrors of 1 to 2 um.
- **Follower sink at its knee at ss_cold (out 0.152 V, knee 0.150 V).** Its gate shared the reference's level.
  Fixed with a separate weak-inversion sink bias and a 100/0.5 um follower, which leaves 73 mV of margin.
- **Follower current spread 13 to 35 uA over the corners,** from a narrow mirror leg. Fixed with a longer leg and
  2 um sinks, which give 16 to 25 uA.
- **Power-down current 0.65 uA at ff_hot.** With sh_out at vdd the follower's sink leaked; a drain switch left
  0.16 uA of gate tunnelling through the follower. Fixed with an NMOS footer under the sink (0.24 uA).

- **A 4 fC pulse stood at 2.1, 2.8 and 2.8% of its peak 2 us after the charge** (tt, ss_cold, ff_hot, against
  about 0.2% for an ideal CR-RC). Node a sat 27 mV above b at ff_hot, but that was not the main cause: an ideal
  source that removed the offset moved Rpz C1 by only 3.5%. The charge amplifier's feedback pole lies at
  Rf (Cf + Cin/A), and an ac run gave about 50 pF for Cin (the detector, M1 and M1's Cgd multiplied by the gain
  of about 50 from in to the fold node) against a loop gain A near 1200, so the pole was 20 to 28% slower than
  Rf Cf, to which Rpz C1 had been matched. Fixed by 19 Rpz units in place of 25, and by XMin at 184/0.2 um,
  which brings a within 5 mV of b at every corner. The tail is then 0.30, 1.02 and 0.34% and the voltage across
  Rpz -4.7, +3.9 and +4.7 mV (`signoff sim signoff/aarix.toml pulse --corner X --samples 0`). What is left at
  ss_cold is the pulse's own decay at 283 ns peaking, which stands at 1.4% at 2 us with the pole-zero error
  removed in a probe deck.
- **b could not follow csa_out with XMin at M1's length.** csa_out sits off in by M1's gate current through
  Rf (-5.2 mV at tt, -3.8 mV at ss_cold, +9.9 mV at ff_hot), and M1 runs 4% under its tt density at ff_hot
  while XMin runs 5% over. At 0.35 um the voltage across Rpz spread from -4.4 to +15.2 mV. A shorter XMin,
  whose threshold falls faster towards ff_hot, follows that spread: 0.2 um gave the smallest one. On the drawn
  core csa_out sits 6 mV lower at tt, which put -9.9 mV across Rpz and -11.9 mV in one mismatch sample. XMin
  at 158 um (0.51 uA/um) gave -3.9, +4.8 and -0.6 mV at tt, ss_cold and ff_hot and -5.8 to +6.9 mV over the
  30 samples (`signoff sim signoff/aarix.toml pulse --corner tt,ss_cold,ff_hot`).

## Channel

- **Chain gain 5.55 mV/fC at tt against 6.8 to 9.2.** The charge amplifier gave about 4 mV/fC instead of the 5 of
  an ideal 200 fF, because its loop gain is finite against 20 pF at the input. Fixed in the shaper by C2 of
  0.46 pF in place of 0.67 pF, with R2 and the B-to-vdd resistor scaled to keep R2 C2 and the sh_out offset.
  The pulse testbench then gave 7.89 mV/fC at tt (`signoff sim signoff/aarix.toml pulse --corner tt`).
- **Peaking time 332 ns at ss_cold** against 320, with both time constants at 235 ns. The amplifiers' rise added
  more than planned. Fixed by time constants of 212 ns (Rs and R2 shortened by 10%), which gave 260 ns at tt,
  303 ns at ss_cold and 223 ns at ff_hot in the pulse testbench.
- **No pulse 10 us after enable on the strip network.** The power-down tie held the input at vdd, so at wake-up
  the implant stepped down through the coupling capacitor and its bias resistor returned far more current than
  Rf can carry. csa_out sat at 0.06 V at 10.9 us in the wake_strip testbench at tt. Fixed by holding the input
  near its active level while powered down (a microamp replica of M1 through a transmission gate) and cutting
  M1's current with an NMOS footer under the folding sink. The wake_strip testbench then gave 0.12% at tt
  (`signoff sim signoff/aarix.toml wake_strip --corner tt`).
- **A replica hold over a resistor tracked M1 badly over the corners.** With 1.2 mm of rppd the held input sat
  2 mV below the active level at tt, 12.5 mV above at ss_cold and 21 mV below at ff_hot; rhigh spread further.
  A strip wake-up deck with ideal enable and settle at tt (not kept in the tree) gave 1.5% at 7.6 mV above,
  8.6% at 13.7 mV above and 127% at 19 mV above, but only 0.65% at 55 mV below. That deck compared the early
  pulse with one 15 us later, both inside the strip's recharge of about 1 ms, so it showed that a hold above the
  active level is the worse side but not that a hold below it is benign. Against a settled strip a hold 7 to
  24 mV below costs 3 to 9% (the entry on the settled reference below). The resistor's current follows vdd and
  its own corner, while M1's current comes from the bias block and holds within 2%. Fixed by drawing the hold
  current through a 1.05/100 um NMOS with its gate on vdd, which gave 15, 7 and 20 mV below at tt, ss_cold and
  ff_hot (`signoff sim signoff/aarix.toml hold`).
- **The wake_strip row could not see a wake-up error that lasts a millisecond.** The testbench compared the
  pulse 10 us after enable with one 25 us after enable, and both lie inside the strip's recharge (10 MOhm bias
  resistors against about 110 pF of coupling). With a second channel on its own strip network, enabled and
  settled from the operating point of the same transient, the 10 us pulse reads low at every corner, and out
  rests below its settled level (`signoff sim signoff/aarix.toml wake_strip --corner tt,ff_hot` and
  `--corner ss_cold` on b4a759e, before the hold change):

  | Corner | Wake-up error | in before the pulse | csa_out before the pulse | Shift of out | Shift as charge |
  |---|---|---|---|---|---|
  | tt | -4.11% | -1.1 mV | +41.8 mV | 14.1 mV | 1.85 fC |
  | ss_cold | -3.97% | +0.5 mV | +38.4 mV | 11.5 mV | 1.61 fC |
  | ff_hot | -8.66% | -3.1 mV | +42.4 mV | 17.7 mV | 2.24 fC |
  | ss_cold at 85 C | -2.96% | +0.9 mV | +48.3 mV | 14.8 mV | 2.21 fC |

  The offsets are the waking channel's levels against the settled one's just before the pulse, and the shift is
  the settled rest level of out less the waking one. The hold left the input 8 to 21 mV below its active level at
  the corners and crossings.
  After enable the charge amplifier pulls the input up within microseconds, and the central strip's implant then
  recharges through its 10 MOhm bias resistor, so a current near 2 nA flows through Rf for about a millisecond.
  It holds csa_out about 40 mV above the input, where the triode Rf conducts faster than its small-signal
  resistance, so the charge amplifier's tail decays faster than Rpz cancels and the pulse reads low. The same
  current reaches out through Rs, Rpz and the shaper. The rows wake_strip and wake_strip_slow_hot now use the
  settled reference, and wake_baseline and wake_baseline_slow_hot bound the shift at 0.5 fC.

  Fixed by centring the hold. Most of its spread came from process, because the hold reference's current rose at
  the fast corner while M1's density fell. The hold reference now mixes four parts of its Vgs-over-rppd current
  with one of its beta-multiplier current (three before), and its output mirror is 7:1 (10:1 before), so the hold
  current is about 12% lower. The held input then sits 3.3, 1.7 and 5.2 mV below its active level at tt, ss_cold
  and ff_hot and between 9.2 mV below and 1.4 mV above at the six crossings, against 8 to 21 mV below before
  (`signoff sim signoff/aarix.toml hold` and `tools/crossings.sh hold` on c6d9e42). Mixes of 1:5 and 1:6 at other mirror
  ratios gave a wider spread over temperature. The wake_strip testbench then gives
  (`signoff sim signoff/aarix.toml wake_strip --corner tt,ss_cold,ff_hot` on c6d9e42):

  | Corner | Hold offset | Wake-up error | csa_out before the pulse | Shift as charge |
  |---|---|---|---|---|
  | tt | -3.3 mV | -0.78% | +11.2 mV | 0.30 fC |
  | ss_cold | -1.7 mV | -0.85% | +13.4 mV | 0.41 fC |
  | ff_hot | -5.2 mV | -1.13% | +6.7 mV | 0.24 fC |
  | ss_cold at 85 C | +1.4 mV | +0.31% | -1.2 mV | -0.15 fC |
- **A series stack of Rf units did not widen Rf's linear range.** Four units of 1/2.5 um in series on vgf, in
  place of the single 1/10 um device, were meant to carry four times the current at the same resistance. A DC
  sweep of both at tt, with vgf from a replica at 1 nA a unit and the input at its active level (a scratch deck,
  not kept in the tree), gave 27.0 MOhm and 30.2 MOhm at zero volts, 0.86 and 0.77 nA with the feedback end
  50 mV below the input, and 4.61 and 4.18 nA with it 50 mV above. MOS devices in series with one gate act as a
  single device of their summed length, and in weak inversion a triode device's current limit times its
  small-signal resistance is near kT/q whatever its shape. Only more gate drive (moderate inversion, a narrower
  and longer device) widens the range, and vgf has little room for it at ss_cold. The hold was centred instead
  (the entry on the settled reference above), and Rf stays one device.
- **The hold's mismatch moves out's rest level after wake-up by more than 0.5 fC.** Open. The wake_strip
  testbench with three hold references at each corner (as on b4a759e, a 1:5 mix with a 6:1 mirror in a scratch
  copy, and as built on c6d9e42) maps the held input's offset to the shift of out's rest level 10 us after
  enable. The shift falls as the hold rises, by the slope below, and crosses zero slightly off the active level:

  | Corner | Shift per mV of hold offset | Offset of zero shift | Offsets within 0.5 fC |
  |---|---|---|---|
  | tt | 0.164 fC | -1.5 mV | -4.6 to +1.5 mV |
  | ss_cold | 0.186 fC | +0.5 mV | -2.2 to +3.2 mV |
  | ff_hot | 0.143 fC | -3.7 mV | -7.2 to -0.2 mV |
  | ss_cold at 85 C | 0.214 fC | +0.6 mV | -1.7 to +2.9 mV |
  | ff_hot at -20 C | 0.143 fC (ff_hot's) | -3.0 mV | -6.5 to +0.5 mV |

  The slopes are least-squares lines through the three runs. The last line rests on one run (0.89 fC and -2.69%
  at a hold offset of -9.2 mV, `signoff sim signoff/aarix.toml wake_strip --corner ff_hot --at temp=-20` on
  c6d9e42) and ff_hot's slope. Under 10 mismatch samples the hold offset has a sigma of 3.4 mV at each corner
  (-8.2 to +3.0 mV at tt, -6.7 to +4.5 mV at ss_cold, -10.1 to +1.0 mV at ff_hot, `signoff sim
  signoff/aarix.toml hold` on c6d9e42), so centring alone leaves up to about 1.5 fC at three sigma. The rows
  input_hold, input_hold_slow_hot and input_hold_fast_cold now carry these windows, and input_hold (under
  mismatch) and input_hold_fast_cold (-9.2 mV at the nominal) miss them. A slow baseline holder around the shaper
  would make the shift insensitive to the hold and is the remaining fix. It is not built.
- **The held input sat 87 mV above its active level at tt.** In power-down vgf is low, so Rpz is fully on and
  tied csa_out through Rs to node B at vdd; Rf then pulled the held input up. Fixed by a transmission gate in
  series with Rpz that opens while powered down.
- **power_mw read 0.18 mW at tt with the vdd tie,** against 1.2 mW in the first cut. The likely cause, not
  simulated on its own: the input came down from vdd through the settle switch of about a megaohm, so M1 was
  still largely off 1.2 to 1.7 us after enable, where the power testbench reads. With the hold the same window
  reads 0.85 mW at tt (`signoff sim signoff/aarix.toml power --corner tt`). The window lies inside the settle
  phase, where the bias filters are still charging; the settled analog power is printed by the wake testbench
  as settled_analog_mw.

- **Supply rejection of 5677 e per mV of vdd ripple at tt** (708 kHz, with the detector returned to vdd;
  5581 e at ss_cold and 5538 e at ff_hot, `signoff sim signoff/aarix.toml psrr --corner X`). Open. The input
  follows vdd, but M1's gate-drain overlap (0.69 pF at tt) goes to the fold node, which is held to ground, so
  the ripple charge on it returns through Cf and csa_out moves 4.2 V for each volt of ripple. A PMOS cascode on
  M1's drain with its gate referred to vdd cut the figure to 875, 898 and 903 e per mV in a probe deck, and
  what is left is the output's baseline, which follows vdd through b. No change inside the shaper helped
  with the present core: XMin on a quiet supply gave 8507 e per mV, the whole shaper on it 8407, XRb on it
  5567 and the follower's drain on it 5697. The cascode raised M1's gate current into in, so csa_out sat
  16 to 24 mV below in with its gate at vdd - 0.9 V.
- **-14.6 mV across Rpz at ff, 1.08 V and 85 C** (row pz_voltage_low_supply, `.ci/run` on a clean clone of
  3ae27b6). The fold node under M1 sat at a fixed level above ground (0.47 to 0.50 V at ff_hot), so M1's
  gate-drain voltage fell from 0.53 to 0.32 V with the supply, and its gate current through Rf moved csa_out
  from 2.6 mV above in to 13.2 mV below it, which nothing at b followed. Fixed in the core bias: the sink
  cascode's gate comes from a replica of M3 at M3's current density standing on fold_copy, which a divider
  holds at 0.6 of vdd less a bias-current offset, so the fold node follows the supply and M1's gate-drain
  voltage varies by 0.14 V in place of 0.21 V. The row then reads -5.5 mV, and the fold node that follows vdd
  also cut the supply rejection from about 4,000 to about 1,000 e per mV (`signoff sim signoff/aarix.toml
  pulse psrr --corner tt,ss_cold,ff_hot`, third attempt in doc/attempts/pz_voltage_low_supply.md).
- **Supply rejection against out_ref read worse than on out alone:** 1,568, 1,147 and 1,656 e per mV at tt,
  ss_cold and ff_hot, worst at 0.60 to 0.84 MHz, against 969, 923 and 1,050 e per mV on out alone
  (`signoff sim signoff/aarix.toml psrr --corner tt,ss_cold,ff_hot` on dcb57f2). The two paths do not add up as
  first estimated. Below the band out follows vdd at about 0.9 V/V, which out_ref removes. In the band csa_out
  moves about 0.9 V/V above its vdd level through M1's gate-drain overlap, and near 0.7 MHz the shaper turns that
  part against the rest-level part, so on out alone they partly cancel. Behind a charge amplifier that rejects the
  ripple, out - out_ref reads 186 to 210 e per mV (psrr_shaper_e_per_mv in the same runs).
  The cascode on M1's drain was not the fix (doc/attempts/psrr.md: it moved csa_out 21 to 40 mV off in through
  M1's gate current). The filter capacitor of the sink cascode's gate returned 55% of its area to vdd, so the fold
  node followed 0.6 of a ripple in the band while the input follows all of it. With the whole capacitor on vdd
  out - out_ref read 440, 1,022 and 318 e per mV, the rest at ss_cold from M2's output conductance, which draws a
  ripple current from the fold node once the fold node moves. The two paths have opposite signs, so a small part
  of the capacitor on vss cancels them: with 92.5% on vdd the figure is 283, 294 and 351 e per mV, and 266 to
  443 e per mV at the six crossings (`signoff sim signoff/aarix.toml psrr --corner tt,ss_cold,ff_hot --samples 0`
  with 90, 92.5, 95 and 100% on vdd before commit c2c29c8, which builds 92.5%, and `tools/crossings.sh psrr` on
  it). The floor under the fold node (the folding sink entry under Charge amplifier) had already brought
  ss_cold from 1,022 to 786 e per mV.
- **Powered-down current 21 nA higher at ff_hot with the first out_ref** (4.270 uA, `signoff sim
  signoff/aarix.toml power --corner ff_hot` on 2d332db). The copy of XMin leaked 11 nA with its gate at vdd into
  an unswitched sink, and the follower copy's footer of 1.25 um leaked 5.7 nA. A wide footer under the sink did
  not help, since the sink's side then leaked more than the PMOS, and a tie of the copy's drain to vdd raised the
  leakage to 17 nA through the stacked NMOS. A narrow footer (1.35/0.5 um) in the sink's source cut the sink's
  current by 14% and moved out_ref by 10 mV. Fixed by narrow switches in the sink's drain (1.35/0.5 um, its drop
  taken up by a cascode of two fingers) and under the follower sink (0.5/0.5 um), which leave about 11 nA in a
  powered-down probe deck at ff_hot. The power testbench then read 4.260 uA at ff_hot (on dcb57f2).
- **pz_tail at 1.0027% in one ss_cold mismatch sample with out_ref in the middle of the shaper's netlist,**
  against 0.990% before (`signoff sim signoff/aarix.toml pulse --corner ss_cold`). Mismatch samples are drawn in
  netlist order, so the new devices re-drew every device after them. Fixed by placing the copy last in the block,
  which gives 0.9908% in that sample.
- **Gain at 16 fC 3.3% above the gain at 1 fC at ff_hot** (compression row of 2%, 0.98% at tt and 1.13% at
  ss_cold, `signoff sim signoff/aarix.toml inl --corner tt,ss_cold,ff_hot` on dcb57f2). The load cascode M5 sits
  56 mV inside triode at rest at ff_hot (headroom testbench on dcb57f2). As csa_out falls for a large charge, M5
  regains saturation, the open-loop gain rises and the closed-loop step grows, from 4.35 to 4.51 mV/fC at
  csa_out in a probe deck. Fixed by the single load device: 0.99%, 1.08% and 1.31% at tt, ss_cold and ff_hot
  (`signoff sim signoff/aarix.toml inl --corner tt,ss_cold,ff_hot --samples 0` before commit e9280ad).
- **The load device M4 8 to 15 mV inside triode at every corner and crossing, M5 56 mV inside at ff_hot, M2 at
  -1 mV and XMsink at 35 mV at ss_cold and 85 C** (headroom testbench, `signoff sim signoff/aarix.toml headroom
  --corner tt,ss_cold,ff_hot` on dcb57f2). The rest levels of csa_out and of the two fold nodes leave no more room.
  The single load device removed M4 and M5 from the list, and the floor under the fold node fixed M2. XMsink kept
  35 mV at ss, 1.08 V, 85 C, because the shaper's fold node sits near 0.25 V. Fixed by a 13% longer XRfold
  (205 um), which raises that node by about 25 mV: XMsink keeps 62 mV there and the shaper's cascode XMcas 104 mV
  at ss_cold (`signoff sim signoff/aarix.toml headroom --corner tt,ss_cold,ff_hot --samples 0`, commit e9280ad).
- **The wake-up shift of out read -0.54 fC at ss, 1.08 V, 85 C** against 0.5 fC (`make signoff` on 24c57c9),
  once the single load, the fold node's floor and the shaper's changes were in. The held input sat 2.7 mV above
  its active level there, and the shift was 0.35, 0.30 and 0.22 fC at tt, ss_cold and ff_hot. Fixed by a hold
  diode 1.5% narrower than a unit, which lowers the held input by about 0.6 mV: 0.45, 0.43, 0.29 and -0.35 fC
  (`make signoff` on da10845). The margin is small at tt and ss_cold.
- **A 4 fC pulse 2 us after 16 fC read 2.01% high at ff_hot** against 2% (pileup testbench before commit e9280ad,
  Rpz of 18 units). Rpz of 17 units, where the tail of a lone pulse is nearest zero at tt and ff_hot, gives 1.99%
  and tails of 0.01%, 0.68% and 0.08% at tt, ss_cold and ff_hot (`make signoff` on da10845,
  doc/attempts/gain_memory.md).

## Sequencer and testbenches

- **The sequencer counted 13 cycles instead of 120 in the wake testbench.** The analog-to-digital bridge into
  d_cosim had an undefined band between 0.4 and 0.8 V, so every clock edge passed through X, and the kit's Verilog
  models take a move into or out of X as an edge. Fixed by one switching threshold at vddd/2 with no band; the
  gate-level netlist then gives 120 and 320 cycles, as the RTL does.
- **"Timestep too small" on the clock buffer of the power testbench** at 0.6 to 1.2 us, with gear and
  reltol=1e-4 already set (the same stop as the probe in the plan). It is a Newton failure. A plain pulse source
  let the step grow to 0.4 ns in the middle of a clock ramp, one step then crossed the buffer's threshold, and
  the solution went to NaN. A smaller maximum step (0.5 to 10 ns), itl4=50, rshunt=1e12, gmin=1e-10 and
  cshunt=1e-18 only moved the stop. Fixed by building each 1 ns clock ramp of four 0.25 ns pieces, whose corners
  are breakpoints.
- **The power testbench's operating point failed at ss_cold,** with gmin and source stepping both giving up at
  the default tolerances. Fixed with abstol=1e-10 and vntol=1e-5, under which source stepping converges.
- **The power testbench's operating point failed at ss_cold again** once its initial condition on the input was
  removed, so that the input starts at its held level. Gmin and source stepping both gave up, the kit cells of the
  bench's buffers went to NaN, and the transient operating point stopped with "timestep too small" (`.ci/run` on
  clean clones of 4797594 and 606492f). A nodeset of the input near its held level (vdd - 0.48 V) mended the first
  case only, and neither more iterations nor a smaller gmin held at every crossing. Fixed by the KLU solver with the
  same nodeset, which converges at the three corners and six crossings (an operating-point copy of the deck, not
  kept in the tree) and gives the same currents within 0.1% as rshunt=1e12 with the default solver.
- **chgtol=1e-13 made the power testbench fast but wrong.** It read 2.54 uA of powered-down digital current in
  place of 0.49 uA, so that setting is not used.
- **The wake testbench ran out of its 10 minutes at tt.** With XSPICE devices in the circuit ngspice lowers trtol
  from 7 to 1, and each of the 2200 bench clock edges then took about 27 time steps. Fixed by setting trtol back
  to 7 (`set xtrtol=7`) and by stopping the bench clock 1.5 us after ready, once the sequencer has gated its own
  clock. The run then took 4 min 15 s at tt.
- **The INL testbench wrote no waveforms.** ngspice expands a variable only at the end of a word, so
  `inl_$q.txt` failed. Fixed with `inl_{$q}.txt`.
- **Bias start-up read 3 us at ss_cold.** Trapezoidal integration rang by 20% from step to step on the ammeter
  current, which never settled within 2%. Fixed with gear integration in the bias testbench (0.49 us).
- **The strip testbench's noise run stopped with "no data saved".** Its save list held only the two outputs of
  the transient. Fixed by saving the noise vectors before the noise run.
