Offset over 200 samples
=======================

The input-referred current offset of the sense path at ss_cold (1.08 V, slow, -40 C), the offset bench of the
sign-off (``benches/offset.sp``: the read follows a write on DL and 4 ns of precharge; SAE through the delay
chain at the shipped tap, TAP = 01), over 200 fixed-seed mismatch samples, the 30 of the CI row among them
(samples 1 to 30 have the seeds of the row and gave the same figures).

Run: ``make offset-long JOBS=5`` (``signoff sim signoff/fieldreadpath.toml offset --corner ss_cold --samples 200
-j 5``), 2026-12-25, on the circuit of commit 0f682a0 (the sizes of the README's run), the conveyor pair and latch
drawn and extracted, the rest of the column schematic; 197 core-minutes, 51 minutes of wall time.

Result
------

- Every one of the 200 samples gave a figure; none failed to run.
- Sigma 2.94 uA (limit 3 uA); mean -0.35 uA; from -6.57 to 7.89 uA; no sample more than 3 sigma from the mean.
- Offset over the cell's read current (28.4 uA at ss_cold): sigma 0.104 (limit 0.1667), so six sigma is 17.7 uA,
  below the read current; the largest offset of any sample, 7.9 uA, is 28 % of it.
- Sigma of each block of 30 samples: 2.89 (samples 1 to 30, the CI row), 3.18 (31 to 60), 2.85, 2.90, 2.72,
  3.24 (151 to 180). Two of the six blocks would miss the 3 uA row: the CI row's pass rests on its seeds.
- The one-sided 95 % upper bound of sigma from 200 samples is 2.94 x sqrt(199/166.9) = 3.21 uA: the
  specification's 3 uA is met by the estimate, not with confidence. The offset is the design's least margin.
- The search took 3 to 10 transients a sample (5.9 on average).

What sets the offset (runs of 10 to 30 samples on the schematic, doc/failures.rst and the review's D7): the Z
mirrors M3b/M5 most (sigma fell from 3.4 to 1.4 uA over 5 samples with their mismatch off), then the latch; a
longer Z mirror (L = 2 um) made it worse at the shipped tap (3.02 against 2.87 uA over 30 samples), the
delay tap barely moves it (2.87, 2.81, 2.80 uA at 4, 6 and 8 stages).
