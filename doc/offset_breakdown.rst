Offset by device group
======================

The input-referred current offset of the sense path at ss_cold (1.08 V, slow, -40 C), the offset bench of the
sign-off (``benches/offset.sp``), with the mismatch of one group of devices on and that of every other MOS off
(``benches/offset_groups.py``, configuration ``breakdown/offset_breakdown.toml``), 30 fixed-seed samples a group,
the seeds of the CI row. The extracted conveyor pair's fingers are classed by their nets against the schematic's
devices. ngspice draws no random numbers for a device with ``mm_ok=0``, which would hand every later device other
draws; so each device switched off leaves its draws to a twin with all nodes on ground, and each group has, in
each sample, the mismatch it has in the whole bench.

Run: ``make offset-breakdown`` (``signoff sim breakdown/offset_breakdown.toml offset_j_sources ... offset_rest
--corner ss_cold --samples 30 -j 2``), 2026-12-25, on commit 95ae49d (the circuit of 08f096f), the conveyor pair
and latch drawn and extracted, the rest of the column schematic; 258 core-minutes, 2 h 9 min of wall time. The
whole offset bench on the same seeds, for comparison: 21 core-minutes.

Checks before the run, on samples 1 and 2: with every group kept (only the conveyor pair's 16 dummies off) the
bench gave -1.340 and -6.419 uA, the offset bench -1.339 and -6.419 uA; with no group kept it gave -0.420 uA in
both, the offset bench with no mismatch -0.420 uA.

Result
------

+-----------------------------------------------+---------+----------+-----------+----------------+
| group                                         | fingers | mean, uA | sigma, uA | share of sigma |
|                                               |         |          |           | squared        |
+===============================================+=========+==========+===========+================+
| J sources (XA.XJ, XB.XJ)                      |      10 |   -0.486 |     0.599 |          4.5 % |
+-----------------------------------------------+---------+----------+-----------+----------------+
| M2 split (M2a, M2b)                           |      48 |   -0.431 |     0.525 |          3.4 % |
+-----------------------------------------------+---------+----------+-----------+----------------+
| Z mirror (M3b, M5)                            |       8 |   -0.939 |     2.424 |         73.3 % |
+-----------------------------------------------+---------+----------+-----------+----------------+
| X loop (M1, M3a, M4, Mis, Moff, Mwr)          |      36 |   -0.398 |     0.089 |          0.1 % |
+-----------------------------------------------+---------+----------+-----------+----------------+
| bias and Y replica (conveyor_bias)            |      68 |   -0.415 |     0.018 |        < 0.1 % |
+-----------------------------------------------+---------+----------+-----------+----------------+
| latch                                         |      39 |   -0.691 |     1.222 |         18.7 % |
+-----------------------------------------------+---------+----------+-----------+----------------+
| rest of the column (schematic: array,         |         |   -0.419 |     0.003 |        < 0.1 % |
| precharge, mux, write driver, delay chain)    |         |          |           |                |
+-----------------------------------------------+---------+----------+-----------+----------------+

- Every one of the 210 samples gave a figure; none failed to run.
- Root-sum-square of the seven sigmas: 2.83 uA, against 2.89 uA for the whole bench on the same seeds (the CI
  row; rerun on this commit, the same figure).
- The groups add up: in each sample, the offset with no mismatch (-0.42 uA) plus each group's departure from it
  gives the whole bench's offset within 0.25 uA (0.10 uA rms; the sums' sigma is 2.89 uA). The root-sum-square
  falls short of 2.89 uA only because 30 samples leave the groups' parts correlated by chance.
- The Z mirrors set three quarters of the variance and the latch a fifth; J and M2 together 8 %; the X loop, the
  bias with the Y replica and the rest of the column under 0.2 % between them.
- The means are the offset with no mismatch plus each group's mean over 30 samples, within sigma/sqrt(30) of it.
