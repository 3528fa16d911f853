Crossings
=========

The shortest bench of each block at corners where process, supply, temperature and the passive corners
cross otherwise than in the specification's five: slow transistors at -40 C with the best-case wiring
(``ss_cold_bcs``), fast transistors at 125 C on the low supply of 1.08 V with its clamp level of 0.80 V
(``ff_hot_lv``), and fast transistors at 125 C with the worst-case wiring (``ff_hot_wcs``); tt for reference.
The slow cold corner itself (ss, 1.08 V, -40 C, worst-case wiring) is one of the specification's five and is
judged in CI. The limits are the specification's (the offset row bounds the nominal, systematic offset by the
sigma limit; ``wake_up_inside_count`` bounds the bias's settle time by the sequencer's wake-up count of 7
cycles at 100 MHz).

Run: ``make crossings`` (``signoff run crossings/crossings.toml``), 2026-12-25, on the circuit of commit
0f682a0 (the sizes of the README's run), schematic netlists (the configuration lists no layout), 9.5
core-minutes. Verdict SIGNOFF PASS: every row met at every crossing; no block stopped working. Delay tap: the
shipped TAP = 01 (4 stages). An earlier run on the circuit before the Y replica and the latch's data path were
resized also met every row (worst excursion 46.1 mV, worst access 2.32 ns, both as here at ff_hot_wcs and
ss_cold_bcs).

.. list-table::
   :header-rows: 1

   * - row (bench)
     - limit
     - tt
     - ss_cold_bcs
     - ff_hot_lv
     - ff_hot_wcs
   * - conveyor_rx (rx), ohm
     - 0 to 400
     - 217.3
     - 305.1
     - 279.8
     - 174.6
   * - conveyor_stability (loop), deg
     - >= 45
     - 74.6
     - 71.9
     - 75.9
     - 88.1
   * - conveyor_inner_gain (loop)
     - <= 0.7
     - 0.592
     - 0.548
     - 0.613
     - 0.659
   * - bias_above_cell (bias)
     - >= 1
     - 2.89
     - 2.90
     - 2.91
     - 2.94
   * - conveyor_startup (startup), %
     - <= 2
     - 0.58
     - 0.37
     - 0.52
     - 1.01
   * - bias settle time (startup), ns
     - <= 70
     - 27.3
     - 39.8
     - 28.0
     - 23.3
   * - excursion (excursion, short column bench), mV
     - <= 60
     - 27.0
     - 18.1
     - 28.8
     - 45.4
   * - nominal offset (offset), uA
     - -3 to 3
     - 0.002
     - 0.003
     - -0.035
     - -0.027
   * - read access (read, whole column), ns
     - <= 3.5
     - 1.66
     - 2.38
     - 1.85
     - 1.41
   * - bits read wrong (read)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - excursion (read), mV
     - <= 60
     - 23.9
     - 18.1
     - 24.9
     - 43.8

Not run at the crossings: the mismatch rows (offset sigma, excursion and read under mismatch) and the
whole-column pattern and power benches; the drawn core's extracted netlists (these runs use the schematics).
