Aarix design review
===================

The plan was reviewed before any circuit existed, by reviewers who had no part in it and who read only the
specification and the plan. Each finding below came with a concrete failing case. The plan was fixed for every
finding, and no limit of the specification was eased. A second reading of the revised plan added the cases S1 to S3.

The last columns name the testbench or run that covers each finding and whether it runs. "yes" means that the
testbench is in this tree and ran in ``make signoff`` on commit 27924c5 (``signoff run`` of both configurations,
at the three corners where the row asks for them), whose figures are in ``doc/results.md``. R23 is covered by the
model's records, which ``make records`` writes outside CI.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs
   * - R1
     - A differential PMOS input pair at 700 uA reaches 500 to 600 e at 10 pF, because the kit's PMOS has a
       white-noise factor near 1.4 and a 1/f corner above 1 MHz, and both devices of a pair add their noise.
     - blocks enc_10pf
     - One wide common-source PMOS input with a matched replica at 1/16 of its current.
     - enc testbench; gm/ID tables with the noise factor and the 1/f corner (``tools/gmid.py``)
     - yes
   * - R2
     - The shaper amplifier carried the unshaped step, clipping above 9 fC at ss_cold (INL 6 to 7%).
     - blocks inl
     - Rs in series with C1 and Rpz forms the second pole ahead of the amplifier.
     - inl testbench at every corner, with the sh_out peak at 16 fC printed
     - yes
   * - R3
     - With vref at 0.45 V the folded stack ran out of headroom at 16 fC.
     - blocks inl
     - csa_out rests at vdd minus Vsg of the input; sink and cascode sized for a floor near 0.3 V.
     - inl testbench, with the csa_out minimum at 16 fC printed
     - yes
   * - R4
     - At ff_hot the clocked synchroniser alone drew 2.7 to 3.7 uA in power-down.
     - blocks powerdown_current
     - Flops clocked through sg13g2_lgcp_1, which stops in power-down; analog leakage capped at 2 uA.
     - power testbench with the clock running through power-down
     - yes
   * - R5
     - Peaking time reached 320 to 332 ns at ss_cold.
     - risk peaking_time
     - Both time constants set to 235 ns in the plan. The built shaper uses 212 ns, because the amplifiers'
       rise added more than planned.
     - pulse testbench at every corner
     - yes
   * - R6
     - The charge amplifier loop had 40 to 45 degrees at 0 pF.
     - risk csa_stability
     - cap_cmim on csa_out. The plan asked for 1 pF. The built core uses 0.49 pF, because 1 pF pushed the
       peaking time at ss_cold past 320 ns once the feedback capacitor was 176 fF.
     - stability testbench at 0, 10 and 20 pF
     - yes
   * - R7
     - A 10 ns low pulse on enable between clock edges left the channel powered down with enable high.
     - risk logic_bench, wake_up
     - A low enable clears the synchroniser and every state flop asynchronously.
     - logic testbench (``benches/sequencer_tb.sv``), ten cases of a 10 ns low pulse on enable or rst_n at
       different moments and clock phases, on the RTL and on the gate-level netlist
     - yes
   * - R8
     - A lumped alpha + beta*Cd model predicts the central-strip ENC 22 to 24% low.
     - blocks model_agreement
     - The model runs the paper's amplifier model on the same generated strip network.
     - model_agreement row (model testbench at typical): 746.9 e from the model against 752.3 e from nine
       transistor channels, 0.72% apart
     - yes
   * - R9
     - The detector alone limits the central-strip signal-to-noise to about 55; the plan reaches about 30.
     - stretch snr_strip
     - None within 1.5 mW; printed as unmet.
     - strip testbench at every corner (the row at typical, a stretch copy of it at all three)
     - yes
   * - R10
     - A transistor-level sequencer in the wake testbench would take about 40 minutes a corner.
     - blocks CI time
     - The wake testbench runs the gate-level netlist in Icarus through d_cosim; a short power testbench
       runs the kit cells at transistor level.
     - CI log times of the wake and power testbenches
     - yes
   * - R11
     - ENC slope with the pair was 27 to 41 e/pF.
     - stretch enc_slope
     - The single input; printed.
     - enc testbench at typical
     - yes
   * - R12
     - At ff_hot a short folding sink and M1's gate current pushed ENC to 415 to 480 e.
     - blocks enc_10pf at ff_hot
     - A long sink sized for noise (140/2.8 um); M1's gate current kept well under what Rf can carry.
     - enc testbench at ff_hot; gate current in the gm/ID tables
     - yes
   * - R13
     - After acquisition at ff_hot the floating input kept M1 on and the long sink leaked 2.6 to 6.3 uA.
     - blocks powerdown_current
     - The plan tied csa_in and node B to vdd while powered down. The built core instead holds csa_in near its
       active level (case S1) and stacks an off NMOS footer under the 140 um sink, so the sink never sees the
       full supply alone; node B is still tied to vdd.
     - power testbench with csa_in started near its active level
     - yes
   * - R14
     - sh_out at ff_hot peaked 0.15 V below vdd, where a cascoded load loses its gain.
     - risk inl at ff_hot
     - 800 kOhm from B to vdd lowers sh_out; a wide uncascoded load; a follower of L 0.5 um or more.
     - inl testbench at ff_hot, with the sh_out peak at 16 fC printed
     - yes
   * - R15
     - The power testbench ran past the 3.2 us where a probe of kit cells stopped.
     - risk CI time
     - About 2.5 us, gear integration and reltol=1e-4 in the power and wake testbenches.
     - CI log time; power testbench at every corner
     - yes
   * - S1
     - The power-down tie of csa_in to vdd moves the input by 0.2 to 0.4 V at wake-up. On a real strip with a
       10 MOhm bias resistor the implant follows through the coupling capacitor and returns tens of nA for about
       a millisecond, far more than the triode Rf can carry, so the charge amplifier saturates. With the tie, the
       wake_strip testbench at tt gave csa_out at 0.06 V 10 us after enable and no pulse.
     - blocks wake_up on a strip
     - The tie is gone. While powered down, a microamp replica of M1 (4/0.35 um, its current drawn by a long NMOS
       with its gate on vdd, which tracks M1 over the corners) holds csa_in 7 to 20 mV below its active level,
       and an NMOS footer under the folding sink cuts M1's current. A transmission gate in series with Rpz keeps
       the shaper from pulling the held input through Rf.
     - wake_strip row (wake_strip testbench at every corner, the nine-strip network with a long power-down
       before enable);
       input_hold row (hold testbench, held level against active level at every corner)
     - yes
   * - S2
     - With the settle switch closed the feedback is nearly unity and the crossover moves up, where the cascode
       pole and the switch resistance may leave little margin.
     - risk csa_stability
     - The settle-closed loop at 0, 10 and 20 pF is part of the worst-case csa_pm_deg.
     - stability testbench
     - yes
   * - S3
     - With vddd at 1.08 V and vdd at 1.32 V, a PMOS tie on vdd driven from vddd leaks far more than Rf carries.
     - blocks function at split supplies
     - Every PMOS switch on vdd is driven through a level shifter supplied from vdd.
     - wake_split_supply row (wake testbench at ff_hot with vddd at 1.08 V)
     - yes

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms and run at six crossings of the ranges outside the sign-off
(slow at 1.32 V and -20 C, fast at 1.08 V and 85 C, fast and hot with slow passives, slow and cold with fast
passives, slow at 1.08 V and 85 C, fast at 1.32 V and -20 C). Its plan revision was then read against the built
netlists with short runs. No limit of the specification was eased. The crossing runs of the repaired channel are
in ``doc/crossings.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs
   * - R16
     - The input hold's current came from a long NMOS on vdd and followed supply and temperature only. The held
       input sat +9.4 mV above its active level at ss, 1.08 V, 85 C and -34.7 mV at ff, 1.32 V, -20 C, and a
       4 fC pulse on the strip network read 18.6% low 10 us after enable at the first of these.
     - blocks wake_up on a strip
     - An always-on reference of its own in the bias block (beta-multiplier and Vgs-over-rppd currents mixed as
       in the main bias), with a start-up that lets go once the reference runs. The hold sits 7 to 22 mV below
       the active input over the corners and crossings.
     - input_hold (10 mismatch samples), input_hold_slow_hot, input_hold_fast_cold, wake_strip_slow_hot and
       hold_startup rows (hold, wake_strip and bias testbenches)
     - yes
   * - R17
     - power_mw was read inside the settle phase, where the bias filters still charge.
     - blocks active_power (wrong window)
     - The power testbench runs to 4.5 us and reads power_mw from 4.0 to 4.5 us, after settle has opened and
       with the counter still running.
     - active_power row (power testbench at tt)
     - yes
   * - R18
     - pd_current_ua was read while the hold charged the input from the testbench's initial condition.
     - risks powerdown_current
     - The initial condition is gone, so the input starts at its held level from the operating point.
     - powerdown_current row (power testbench at every corner)
     - yes
   * - R19
     - ENC of 439.5 e at ff_hot and 443.1 e at ff, 1.08 V, 85 C left under 3% before layout.
     - risks enc_10pf on the extracted core
     - M1 at 12% more current (a narrower reference diode in the core bias), half the filter resistance on the
       sink gate with twice its capacitance, and 3.7 pF at out against the follower's wideband noise.
     - enc_10pf row on the extracted core; enc at the crossings in ``doc/crossings.md``; breakdown by
       ``tools/noise_breakdown.py``
     - yes
   * - R20
     - 1 V of ac on vdd gave 66,000 e per mV of ripple with the detector on ground and 4,200 e per mV with it
       on vdd. No testbench had supply ripple.
     - risks use in a system
     - The detector returns to vdd, stated in the README. A psrr testbench prints electrons per mV of vdd
       ripple at the worst frequency from 10 kHz to 10 MHz. The path that remained was M1's gate-drain overlap
       to the ground-referred fold node (about 4,000 e). Since R24 the fold node follows 0.6 of vdd, which gives
       about 1,000 e. A cascode on M1's drain would cut it further but changes the drawn core, so it is not
       built.
     - psrr stretch row (psrr testbench at every corner)
     - yes
   * - R21
     - The charge gain fell 13.8 to 18.6% from 0 to 20 pF, and the neighbour strip read 12.7% against 6.6% for
       an ideal amplifier.
     - costs margin and crosstalk
     - No buffer yet. Both figures are printed as stretch rows.
     - gain_vs_detector (enc testbench) and strip_neighbour (strip testbench) stretch rows
     - yes
   * - R22
     - At ff_hot node a sat 27 mV above node b and a 4 fC pulse still stood at 2 to 3% of its peak 2 us after
       the charge.
     - costs rate and baseline
     - The tail came mostly from the charge amplifier's feedback pole, which its finite loop gain against
       about 50 pF makes 20 to 28% slower than Rf Cf. Rpz is now 19 units in place of 25, and the shaper's
       input device (158/0.2 um) follows csa_out, so that a and b agree within 7 mV over the corners and
       mismatch. Fast at 1.08 V and 85 C gave -14.6 mV until the change of R24.
     - pz_voltage and pz_voltage_low_supply rows, pz_tail stretch row (pulse testbench, 10 mismatch samples
       a corner)
     - yes
   * - R23
     - Rf saturates near 1 to 1.7 nA, so csa_out returns as a ramp after a large pulse.
     - datasheet
     - The recovery after 16 fC (2 us) and the highest steady rate at 4 fC (253 kHz) are in the datasheet, from
       the model's behavioural chain, which carries the measured current of Rf against its voltage.
     - ``make records`` (``doc/records/recovery.md`` and ``doc/records/rate.md``, outside CI); no transistor run
     - yes (model only)

Review of the core bias change
------------------------------

The change of R24 came after the first cut's review. It was read by a reviewer who had no part in it, with only
the specification, the plan and a description of the change, and who ran stand-in decks of the core bias and the
charge amplifier netlists at the corners and crossings (an ideal bias current and level shifters, an ideal
CR-RC in place of the shaper). R25 and R26 are that reviewer's findings, checked against the project's own runs.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs
   * - R24
     - At ff, 1.08 V and 85 C the voltage across Rpz read -14.6 mV against 10 mV. The fold node sat at a fixed
       level above ground, so M1's gate-drain voltage fell from 0.53 to 0.32 V with the supply, and M1's gate
       current through Rf moved csa_out 13.2 mV below the input.
     - blocks pz_voltage_low_supply
     - The sink cascode's gate comes from a replica of M3 standing on a node that a switched rppd divider holds
       at 0.6 of vdd less a bias-current offset. The row reads -5.5 mV.
     - pz_voltage_low_supply and pz_voltage rows (pulse testbench); doc/attempts/pz_voltage_low_supply.md
     - yes
   * - R25
     - At ss, 1.08 V and 85 C the fold node falls by 120 to 145 mV to the edge of M2's saturation. In the
       reviewer's stand-in the charge gain at 10 pF fell 3 to 8%, the gain change from 0 to 20 pF rose from 16%
       to 22 to 27%, and ENC rose 1.4 to 3.8%. The project's crossing run gives a charge gain of 7.10 mV/fC
       (7.32 before, limit 6), ENC 355.2 e (348.0 before, limit 450) and a gain change of 20.1% there.
     - costs margin
     - A floor under fold_copy that follows M2's saturation voltage, from a replica of M2 fed below its
       saturation current, rather than a fraction of vdd. M2 keeps 62.2 mV at ss, 1.08 V, 85 C and the crossing
       ss_low_hot gives 6.66 mV/fC, 368.5 e and a gain change of 17.5% (attempts record headroom, Attempt 3,
       commit 0589b6a).
     - headroom_slow_hot row (headroom testbench); ss_low_hot in ``tools/crossings.sh``
     - yes
   * - R26
     - At ff and -20 C the fold node rises by about 0.12 V, and the reviewer's stand-in moved csa_out against
       the input by -7.3 mV. The project's crossing run gives -8.0 mV across Rpz at ff, 1.32 V, -20 C with fast
       passives (-1.0 mV before) and -10.7 mV at the same corner with 1.08 V (-9.0 mV before), which no row
       covers.
     - risks the 10 mV target of pz_voltage
     - None built. The case at 1.08 V is on the pending list as unmet.
     - ff_high_cold in ``tools/crossings.sh`` (doc/crossings.md, commit 9291347)
     - outside CI

Review of the second revision
-----------------------------

Runs on commit 2a64046, where both configurations were signed off, and two reviewers who read only the
specification, the plan and that tree found R27 to R36. The first eight came with the plan's second revision,
the last two from runs of a settled strip. R30 to R32 belong to the electron mode and the peaking codes, which are
not built yet. "yes" in the last column means that the row runs in ``make signoff`` on commit da10845, whose
figures are quoted here.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs
   * - R27
     - The wake_strip row compared the pulse 10 us after enable with one 25 us after it, both inside the strip's
       recharge of about 1 ms. Against a settled strip the early pulse read -4.1%, -4.0% and -8.7% at tt,
       ss_cold and ff_hot, because the hold left the input 8 to 21 mV below its active level and the recharge
       current drove the triode Rf past its linear range.
     - blocks wake_strip
     - The testbench's reference is a second channel on its own strip network, enabled and settled from the
       operating point of the same transient. The hold reference's mix and output mirror centre the held input
       within a few mV. A stack of Rf units on one gate was tried and acts as one long device, so Rf stays one
       device. The early pulse reads -1.0%, -1.0% and -0.7%, and +0.1% at ss, 1.08 V, 85 C.
     - wake_strip and wake_strip_slow_hot rows (wake_strip testbench)
     - yes
   * - R28
     - The load cascode of the charge amplifier sat in triode at rest at ff_hot (Vds 84 mV against a Vdsat of
       143 mV).
     - costs margin
     - One PMOS load of 128/2 um. The headroom testbench prints the smallest Vds - Vdsat of the signal path and
       its device. M2 then kept 1 mV at ss, 1.08 V, 85 C, which a floor under the fold node fixed (R25), and
       XMsink 35 mV, which a longer XRfold fixed. The smallest figure is 61.6 mV (the follower's sink at
       ss_cold).
     - headroom, headroom_slow_hot and headroom_fast_cold rows (headroom testbench)
     - yes
   * - R29
     - The merged core netlist dropped about 200 fF of M1's per-finger gate-drain fringe: 4% less ENC and 5.6%
       more gain than Magic's netlist at ff_hot.
     - costs margin
     - Fingers merged into one finger with m for the count, since the kit divides its fringe by ng. ENC and gain
       agree within 0.01% on the two netlists.
     - README, Layout section (enc and pulse testbenches on both netlists)
     - outside CI
   * - R30
     - Electrons with the rppd from b switched to vss lose 47% of the gain and 1.4 uA in power-down.
     - blocks the electron mode
     - Open that rppd for electrons. Not built yet.
     - electron rows, with the mode
     - no
   * - R31
     - Peaking codes that switch R2 but not the rppd that lowers sh_out leave the follower's sink below its
       knee at ss_cold in two codes.
     - blocks two codes
     - Switch that rppd in the same ratio as R2. Not built yet.
     - peaking rows per code, with the modes
     - no
   * - R32
     - Segments in proportion miss the 125 ns code's peaking window, and the code loses 9 to 13% of its gain.
     - blocks one code
     - Segments set per code from a run, and part of C2 switched out at 125 ns. Not built yet.
     - peaking, gain and ENC rows per code, with the modes
     - no
   * - R33
     - out's rest level follows vdd, so supply rejection on out alone cannot reach 400 e per mV, and a cascode on
       M1's drain moved csa_out 16 to 24 mV off the input through M1's gate current.
     - blocks psrr
     - A rest-level reference output out_ref in the shaper, and the row on out - out_ref. The cascode was tried
       and not built (21 to 40 mV across Rpz). The sink cascode's filter capacitor returns 92.5% of its area to
       vdd, where M1's overlap and M2's output conductance cancel: 283, 294 and 351 e per mV. The row on out
       alone stays unmet as a stretch row.
     - psrr_ref row and psrr stretch row (psrr testbench); doc/attempts/psrr.md
     - yes
   * - R34
     - In the electron mode csa_out must rise 70 mV further for 16 fC, which the cascoded load does not allow,
       and the 16 fC gain fell 8.7% below the 1 fC gain.
     - costs INL margin
     - The single load of R28 (116 mV of room at rest at ff_hot). The compression row reads 0.95%, 1.07% and
       1.26% for holes. The electron half comes with the mode.
     - compression row (inl testbench); electron rows with the mode
     - yes, for holes
   * - R35
     - After enable on a strip out's rest level rose 11 to 18 mV between 10 us and 2 ms, 1.3 to 2.2 fC at a
       discriminator.
     - makes the first millisecond of a power pulse unusable for a threshold
     - The centred hold of R27. The shift is printed as charge at the input and reads 0.45, 0.43 and 0.29 fC
       at the corners and -0.35 fC at ss, 1.08 V, 85 C. The hold's windows follow from 0.14 to 0.21 fC per mV of
       hold offset, and its mismatch (3.4 mV sigma) and the fast, cold crossing miss them. A slow baseline
       holder around the shaper, which would absorb both, is not built.
     - wake_baseline and wake_baseline_slow_hot rows (wake_strip testbench); input_hold rows under 10 samples
       (hold testbench), on the pending list
     - yes
   * - R36
     - 16 fC and then 4 fC 2 us later: the 4 fC pulse read +4.5% at ff_hot with the 16 fC response subtracted.
     - costs accuracy at rate
     - A stack of Rf units and a moderate-inversion Rf did not help (doc/attempts/gain_memory.md). With the
       single load and Rpz of 17 units the memory reads 0.84%, 0.67% and 1.99%.
     - gain_memory row (pileup testbench)
     - yes
