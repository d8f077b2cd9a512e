# gain_memory

The row bounds the gain memory at 2%: a 4 fC pulse 2 us after a 16 fC pulse on 10 pF, with the 16 fC response
subtracted, against the same 4 fC pulse alone (pileup testbench). It reads +4.46% at ff_hot, while tt and ss_cold
stay under 1% (`signoff sim signoff/aarix.toml pileup --corner tt,ss_cold,ff_hot` on b4a759e):

| Corner | Gain of the lone 4 fC pulse | Memory |
|---|---|---|
| tt | 8.43 mV/fC | +0.73% |
| ss_cold | 7.88 mV/fC | +0.56% |
| ff_hot | 8.51 mV/fC | +4.46% |

The row is on the pending list.

The 16 fC pulse moves csa_out about 70 mV below its rest level, and the triode Rf discharges Cf along its
nonlinear curve, so the charge amplifier's tail and its small-signal resistance are still off when the second
pulse arrives. At ff_hot M1's gate current already flows through Rf at rest and holds csa_out about 10 mV above
the input, which puts Rf further along that curve. The memory grows with the supply at ff_hot: 3.63% at 1.2 V,
4.46% at 1.32 V and 5.33% at 1.45 V (`signoff sim signoff/aarix.toml pileup --corner ff_hot --at vdd=1.2,1.45`
on c6d9e42), as M1's gate current does. At tt and 85 C it reads 1.11% (`--corner tt --at temp=85`), so process
and temperature both add to it.

The attempts below ran on copies of the blocks under build/ with the core from its schematic, which reads
+5.16% at ff_hot where the extracted core reads +4.46%, so each attempt is compared with the schematic.

## Attempt 1: Rf and Rpz as stacks of four short units

Rf as four 1/2.5 um units in series on vgf, Rpz as four units of 19/2.5 um with 19 fingers, and the vgf replica as
four units of 16/2.5 um with 16 fingers, so that the replica still matches the stack
(`signoff sim` of the pileup testbench with `--schematic` at tt, ss_cold and ff_hot on b4a759e):

| Corner | Schematic as built | Attempt 1 |
|---|---|---|
| tt | +0.47% | +0.44% |
| ss_cold | +0.35% | +0.35% |
| ff_hot | +5.16% | +5.10% |

Units in series with one gate act as one device of the summed length, so the stack keeps the single device's
current limit (doc/failures.md, the entry on the series stack of Rf units), and the memory does not move.

## Attempt 2: Rf and Rpz in moderate inversion

Four units of 0.3/10 um in series for Rf (a 0.3/40 um device), Rpz as four units of 5.7/10 um with 19 fingers,
the replica as four units of 4.8/10 um with 16 fingers, and the replica's sink doubled (31 nA, about 1.9 nA a
unit), which puts the units near an inversion coefficient of 1 to 3 at about 23 MOhm. A DC sweep of the device
alone at tt carries 1.48 nA with its feedback end 50 mV below the input and 2.59 nA 50 mV above it, against 0.86
and 4.61 nA for the built device. The pileup testbench, as in attempt 1:

| Corner | Schematic as built | Attempt 2 |
|---|---|---|
| tt | +0.47% | +1.15% |
| ss_cold | +0.35% | +1.37% |
| ff_hot | +5.16% | +4.42% |

The memory falls by 0.7 points at ff_hot and rises at the other two corners. vgf drops to about 0.08 V at ss_cold
(0.19 V as built), which leaves the replica's NMOS sink at its knee.

## Attempt 3: a centred hold

The hold reference change of c6d9e42 (the held input within a few mV of its active level) leaves the active
channel unchanged, and the pileup testbench reads the same figures as on b4a759e at tt, ss_cold and ff_hot. It
confirms that the memory does not come from the strip's recharge.

## Result

None of the three meets the row at ff_hot. A linear Rf over csa_out's whole excursion needs either a gate drive
that vgf cannot reach at ss_cold or a feedback resistor whose gate follows its own source, and M1's gate current
at ff_hot must leave Rf's operating point near zero volts.

## Outcome

The row was met by the later changes of the charge amplifier, not by a change aimed at it. With the single load
device, the merged core carrying M1's finger fringe and Rpz at 18 units the memory read 0.86%, 0.62% and 2.01% at
tt, ss_cold and ff_hot (`signoff sim signoff/aarix.toml pileup --corner tt,ss_cold,ff_hot --samples 0` before
commit e9280ad). Rpz at 17 units, where the 2 us tail of a lone pulse is nearest zero at tt and ff_hot, gives
0.84%, 0.67% and 1.99% (`make signoff` on da10845). The margin at ff_hot is small, and the cause above remains.
