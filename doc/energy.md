# Energy per cycle, as measured

The plan's energy table was written before any circuit existed. Several cells now spend more than
their budget on the battery side, lh_dcmp most of all, so the table is worked again here with the
figures the harvest benches print. A harvest bench integrates the battery current through VBAT
over each event (from 5 us before the one-shot to 60 us after its end) and between the events of
one period, and the sequencer's 1.8 V energy at 0.35 V peaks (`seq_vdd_nj` and the bridge cells).
Everything else that separates the input from the net, conduction, body diodes, switch-node charge,
what is left on C_PZT and the precharge burnt in the release, is the power stage's share, taken as
the rest.

Figures are from `signoff sim signoff/leeharv.toml harvest_1v2 --corner C` and
`signoff sim signoff/leeharv.toml harvest_0v35 --corner C` at 5680b20, with both comparators
extracted. A cycle is one period with two events. The runs at fast gave no figure (the restart event fired before the drive; see doc/failures.md).

| nJ a cycle | plan, 1.2 V, 3.6 V, tt | 1.2 V, 3.6 V, tt | plan, 0.35 V, 2.7 V, tt | 0.35 V, 2.7 V, tt | 0.35 V, 2.7 V, slow | 0.35 V, 2.7 V, fast | 0.35 V, 4.5 V, tt |
|---|---|---|---|---|---|---|---|
| input, 1/2 C V^2 per peak | 28.8 | 28.52 | 2.45 | 2.447 | 2.453 | no figure | 2.434 |
| battery side in events (VBAT), twice the mean event | 0.5 | 1.172 | 0.25 | 0.520 | 0.474 | no figure | 1.779 |
| battery side between events (VBAT) | 1.0 | 0.606 | 0.76 | 0.358 | 0.289 | no figure | 0.957 |
| 1.8 V domain | 0.01 | in the net, not printed apart | 0.01 | 0.007 | 0.004 | no figure | 0.007 |
| power stage, the rest | 3.5 to 3.9 | 4.17 | 0.48 | 0.683 | 0.769 | no figure | 0.618 |
| net | 23.4 (81 %) | 22.57 (79.1 %) | 0.95 | 0.880 | 0.917 | no figure | -0.926 |

The plan's battery side in events is its gate charge of the four switches and its controller while
active (0.3 and 0.2 nJ at 1.2 V, 0.15 and 0.1 nJ at 0.35 V), and between events its quiescent
current. At 1.2 V the plan's power stage is the sum of its conduction, switch-node charge, body
diode, residual and precharge rows.

## Where the event energy goes

An event now draws 0.26 nJ from VBAT at 2.7 V and tt, 0.59 nJ at 3.6 V and 0.89 nJ at 4.5 V,
against the plan's 0.125 nJ at 0.35 V peaks. The dcmp bench puts 184 to 260 pJ of it in the active
comparator at 3.6 V and tt, against the plan's 40 pJ, with 19 pJ more in its event window
(`signoff sim signoff/leeharv.toml dcmp --corner tt` at bc0f57c). The one-shot adds 61 to 169 pJ a
fire (oneshot bench in the CI run of 4741962). The energy grows with the battery faster than the square of
its voltage would give, because the comparator's bias and crossbar currents grow with it too.

## What it does to the rows

Between events the chip draws less than the plan allowed (19.0 nA against 28 nA at tt), which
pays for part of the larger event energy. At 0.35 V peaks and 2.7 V the net stays positive at
tt and slow and on the slow seeds (no figure at fast), but at 4.5 V the controller spends
more than the transducer gives and the net is negative (-0.93 nJ at tt), as the plan allowed. At
1.2 V peaks the extracted comparators took 1.5 nJ a cycle more than the schematic (22.57 against
24.10 nJ at tt), and the efficiency is 79.1 % at tt against the 60 % row and the 75 % stretch. A
comparator held within its 40 pJ would give back about 0.4 nJ a cycle at 0.35 V peaks, 40 % of the
net.
