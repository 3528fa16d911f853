Column model over taps and offsets
==================================

The column model (rtl/column_model.sv) runs the read bench's sequence (a write and a read of each value on row 9,
after the wake-up) at every corner and delay-chain tap, with an offset of either sign added at the latch from 0 to
60 uA in steps of 2 uA. Each corner's parameters are the ones that the model bench wrote in the CI run of commit
c7046b9 (2026-12-25, block runs on the extracted sense core and the schematic column). These are model figures,
not simulations of transistors. The model bench put the model within 1.2 % of the transistors' access time at tap
01 at every corner.

Run: ``make model-sweep SIGNOFF_SPEC=<that run's spec folder>`` (scripts/model_sweep.py), 20 s.

"access" is WL to DOUT and "CLK-DOUT" the clock rise to DOUT, both of the slower read, without added offset.
"offset held" is the largest added offset, of either sign, below the first one at which a read fails (a wrong or
unknown DOUT, or a read cut at the next clock rise).

+---------+------+------------+--------------+-----------------+
| corner  | tap  | access, ns | CLK-DOUT, ns | offset held, uA |
+=========+======+============+==============+=================+
| ff_hot  | 00   |      1.281 |        2.511 |              54 |
+---------+------+------------+--------------+-----------------+
| ff_hot  | 01   |      1.599 |        2.829 |           >= 60 |
+---------+------+------------+--------------+-----------------+
| ff_hot  | 10   |      1.915 |        3.145 |           >= 60 |
+---------+------+------------+--------------+-----------------+
| ff_hot  | 11   |      2.122 |        3.352 |           >= 60 |
+---------+------+------------+--------------+-----------------+
| fs_cold | 00   |      1.256 |        2.604 |           >= 60 |
+---------+------+------------+--------------+-----------------+
| fs_cold | 01   |      1.496 |        2.844 |           >= 60 |
+---------+------+------------+--------------+-----------------+
| fs_cold | 10   |      1.749 |        3.097 |           >= 60 |
+---------+------+------------+--------------+-----------------+
| fs_cold | 11   |      1.882 |        3.230 |           >= 60 |
+---------+------+------------+--------------+-----------------+
| sf_hot  | 00   |      2.176 |        4.284 |              24 |
+---------+------+------------+--------------+-----------------+
| sf_hot  | 01   |      2.620 |        4.728 |              26 |
+---------+------+------------+--------------+-----------------+
| sf_hot  | 10   |      3.058 |        5.166 |              28 |
+---------+------+------------+--------------+-----------------+
| sf_hot  | 11   |      3.342 |        5.450 |              28 |
+---------+------+------------+--------------+-----------------+
| ss_cold | 00   |      2.554 |        5.239 |              26 |
+---------+------+------------+--------------+-----------------+
| ss_cold | 01   |      2.929 |        5.614 |              26 |
+---------+------+------------+--------------+-----------------+
| ss_cold | 10   |      3.318 |        6.003 |              26 |
+---------+------+------------+--------------+-----------------+
| ss_cold | 11   |      3.527 |        6.212 |              26 |
+---------+------+------------+--------------+-----------------+
| tt      | 00   |      1.619 |        3.298 |              44 |
+---------+------+------------+--------------+-----------------+
| tt      | 01   |      1.943 |        3.622 |              48 |
+---------+------+------------+--------------+-----------------+
| tt      | 10   |      2.278 |        3.957 |              50 |
+---------+------+------------+--------------+-----------------+
| tt      | 11   |      2.467 |        4.146 |              50 |
+---------+------+------------+--------------+-----------------+

Tap 01, the shipped one, meets the specification's 3.5 ns at every corner and holds 26 uA of offset at the slow
corners, against a six-sigma offset of 17.7 uA (doc/offset_long.rst). Tap 11 misses 3.5 ns at ss_cold (3.53 ns).
Tap 00 is faster by 0.24 to 0.44 ns but holds less offset at tt, sf_hot and ff_hot. At ss_cold the offset held is
26 uA at every tap: the conveyed current has settled by SAE even at tap 00, so the margin is the cell current
(28.5 uA) less the offset.
