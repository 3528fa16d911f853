Column model over taps and offsets
==================================

The column model (rtl/column_model.sv) runs the read bench's sequence (a write and a read of each value on row 9,
after the wake-up) at every corner and delay-chain tap, with an offset of either sign added at the latch from 0 to
60 uA in steps of 2 uA. Each corner's parameters are the ones that the model bench wrote in the sign-off run of commit
82c8fe8 (2026-12-26, block runs on the extracted sense core, the schematic column and the routed sequencer). These are model figures,
not simulations of transistors. The model bench put the model within 0.5 % of the transistors' access time at tap
01 at every corner.

Run: ``make model-sweep SIGNOFF_SPEC=<that run's spec folder>`` (scripts/model_sweep.py), 20 s.

"access" is WL to DOUT and "CLK-DOUT" the clock rise to DOUT, both of the slower read, without added offset.
"offset held" is the largest added offset, of either sign, below the first one at which a read fails (a wrong or
unknown DOUT, or a read cut at the next clock rise).

+---------+------+------------+--------------+-----------------+
| corner  | tap  | access, ns | CLK-DOUT, ns | offset held, uA |
+=========+======+============+==============+=================+
| ff_hot  | 00   |      1.054 |        2.416 |              44 |
+---------+------+------------+--------------+-----------------+
| ff_hot  | 01   |      1.251 |        2.613 |              54 |
+---------+------+------------+--------------+-----------------+
| ff_hot  | 10   |      1.447 |        2.809 |           >= 60 |
+---------+------+------------+--------------+-----------------+
| ff_hot  | 11   |      1.579 |        2.941 |           >= 60 |
+---------+------+------------+--------------+-----------------+
| fs_cold | 00   |      1.025 |        2.508 |           >= 60 |
+---------+------+------------+--------------+-----------------+
| fs_cold | 01   |      1.186 |        2.669 |           >= 60 |
+---------+------+------------+--------------+-----------------+
| fs_cold | 10   |      1.361 |        2.844 |           >= 60 |
+---------+------+------------+--------------+-----------------+
| fs_cold | 11   |      1.451 |        2.934 |           >= 60 |
+---------+------+------------+--------------+-----------------+
| sf_hot  | 00   |      1.836 |        4.165 |              20 |
+---------+------+------------+--------------+-----------------+
| sf_hot  | 01   |      2.118 |        4.447 |              24 |
+---------+------+------------+--------------+-----------------+
| sf_hot  | 10   |      2.397 |        4.726 |              26 |
+---------+------+------------+--------------+-----------------+
| sf_hot  | 11   |      2.582 |        4.911 |              26 |
+---------+------+------------+--------------+-----------------+
| ss_cold | 00   |      2.199 |        5.150 |              24 |
+---------+------+------------+--------------+-----------------+
| ss_cold | 01   |      2.458 |        5.409 |              26 |
+---------+------+------------+--------------+-----------------+
| ss_cold | 10   |      2.731 |        5.682 |              26 |
+---------+------+------------+--------------+-----------------+
| ss_cold | 11   |      2.881 |        5.832 |              26 |
+---------+------+------------+--------------+-----------------+
| tt      | 00   |      1.340 |        3.191 |              40 |
+---------+------+------------+--------------+-----------------+
| tt      | 01   |      1.552 |        3.403 |              44 |
+---------+------+------------+--------------+-----------------+
| tt      | 10   |      1.778 |        3.629 |              46 |
+---------+------+------------+--------------+-----------------+
| tt      | 11   |      1.904 |        3.755 |              48 |
+---------+------+------------+--------------+-----------------+

Tap 01, the shipped one, meets the specification's 3.5 ns and the stretch's 2.5 ns at the five corners (2.46 ns
at ss_cold; at ss, 1.08 V, 125 C, not among them, reads are slower and the stretch fails), and holds 26 uA of offset
at ss_cold and 24 uA at sf_hot, against a six-sigma offset of 15.9 uA (doc/offset_long.rst). Every tap meets 3.5 ns
at the five corners (tap 11: 2.88 ns at ss_cold). Tap 00 is faster by
0.16 to 0.28 ns but holds less offset at every corner but fs_cold. At ss_cold the offset held is 24 to 26 uA at every
tap: the margin is the cell current (28.4 uA) less the offset. These offsets held come from the model's latch, whose
decision time is a fit compared with transistors near the sensing edge at ss_cold and tap 00 only (the model
edge bench, within 7.8 %); the transistors' own margin is the offset bench's (doc/offset_long.rst).
