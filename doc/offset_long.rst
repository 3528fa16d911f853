Offset over 200 samples
=======================

The input-referred current offset of the sense path at ss_cold (1.08 V, slow, -40 C), the offset bench of the
sign-off (``benches/offset.sp``: the read follows a write on DL and 4 ns of precharge; SAE through the delay
chain at the shipped tap, TAP = 01), over 200 fixed-seed mismatch samples, the 30 of the CI row among them
(samples 1 to 30 have the seeds of the row).

Run: ``make offset-long JOBS=5`` (``signoff sim signoff/fieldreadpath.toml offset --corner ss_cold --samples 200
-j 5``), 2026-12-25, on the circuit of commit edf0262 (the redrawn sense core: Z mirrors at 10u/1.2u, the latch's
cross-coupled pairs at 4u and 2u, the delay chain's stages at L = 0.38u), the conveyor pair and latch drawn and
extracted, the rest of the column schematic; 151 core-minutes, 31 minutes of wall time.

Result
------

- Every one of the 200 samples gave a figure; none failed to run.
- Sigma 2.62 uA (limit 3 uA, aim 2.6 uA); mean 0.08 uA; from -7.22 to 6.16 uA; no sample more than 3 sigma from
  the mean.
- The one-sided 95 % upper bound of sigma from 200 samples is 2.62 x sqrt(199/166.9) = 2.86 uA, below the
  specification's 3 uA. The aim of 2.6 uA is missed by 0.02 uA (three attempts in doc/failures.rst, "Offset with
  margin").
- Offset over the cell's read current (28.4 uA at ss_cold): sigma 0.092 (limit 0.1667), so six sigma is 15.7 uA,
  below the read current; the largest offset of any sample, 7.2 uA, is 25 % of it.
- Sigma of each block of 30 samples: 2.52 (samples 1 to 30, the CI row), 2.68, 2.97 (61 to 90), 2.61, 2.39, 2.35,
  and 2.47 over the last 20. One block of six would miss the 3 uA row.
- The search took 2 to 11 transients a sample (5.6 on average).

On the previous core (commit 0f682a0, the same bench) the 200 samples gave 2.94 uA, with blocks of 30 from 2.72
to 3.24 uA. What sets the offset is in doc/offset_breakdown.rst.
