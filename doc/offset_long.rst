Offset over 200 samples
=======================

The input-referred current offset of the sense path at ss_cold (1.08 V, slow, -40 C), the offset bench of the
sign-off (``benches/offset.sp``: the read follows a write on DL and 4 ns of precharge; SAE through the delay
chain at the shipped tap, TAP = 01), over 200 fixed-seed mismatch samples, the 30 of the CI row among them
(samples 1 to 30 have the seeds of the row).

Run: ``make offset-long JOBS=5`` (``signoff sim signoff/fieldreadpath.toml offset --corner ss_cold --samples 200
-j 5``), 2026-12-26, on the circuit of commit 82c8fe8 (the conveyor resized for rx with slow transistors hot: M3a/M4
1.5u long, standing sink 0.25 J, M2 144 um, M1 72 um, equalizer 3u), the conveyor pair and latch drawn and
extracted, the rest of the column schematic; 225 core-minutes, 64 minutes of wall time, beside a CI run on the same
machine.

Result
------

- Every one of the 200 samples gave a figure; none failed to run.
- Sigma 2.65 uA (limit 3 uA, aim 2.6 uA); mean -0.29 uA; from -6.42 to 8.60 uA; one sample (8.60 uA) more than
  3 sigma from the mean.
- The one-sided 95 % upper bound of sigma from 200 samples is 2.65 x sqrt(199/166.9) = 2.89 uA, below the
  specification's 3 uA. The aim of 2.6 uA is missed by 0.05 uA (three attempts in doc/failures.rst, "Offset with
  margin").
- Offset over the cell's read current (28.4 uA at ss_cold): sigma 0.093 (limit 0.1667), so six sigma is 15.9 uA,
  below the read current; the largest offset of any sample, 8.6 uA, is 30 % of it.
- Sigma of each block of 30 samples: 2.41 (samples 1 to 30, the CI row), 2.12, 2.94 (61 to 90), 3.21 (91 to 120),
  2.28, 2.81, and 2.75 over the last 20. One block of six misses the 3 uA row.
- The search took 3 to 9 transients a sample (5.6 on average).

On the circuit before the resizing (commit edf0262, the same bench and seeds) the 200 samples gave 2.62 uA, with
blocks of 30 from 2.35 to 2.97 uA. On the core before that (commit 0f682a0, the same bench) the 200 samples gave 2.94 uA, with blocks of 30 from 2.72
to 3.24 uA. What sets the offset is in doc/offset_breakdown.rst.
