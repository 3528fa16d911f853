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

Run: ``make crossings`` (``signoff run crossings/crossings.toml``), 2026-12-25, commit of this file's last
change, schematic netlists (the configuration lists no layout), 13.6 core-minutes. Verdict SIGNOFF PASS:
every row met at every crossing; no block stopped working. Delay tap: the shipped TAP = 01 (4 stages).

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
     - 216.9
     - 304.8
     - 279.3
     - 173.8
   * - conveyor_stability (loop), deg
     - >= 45
     - 81.4
     - 71.6
     - 83.0
     - 88.5
   * - conveyor_inner_gain (loop)
     - <= 0.7
     - 0.603
     - 0.556
     - 0.624
     - 0.674
   * - bias_above_cell (bias)
     - >= 1
     - 2.90
     - 2.90
     - 2.91
     - 2.95
   * - conveyor_startup (startup), %
     - <= 2
     - 0.39
     - 0.28
     - 0.34
     - 0.58
   * - bias settle time (startup), ns
     - <= 70
     - 41.7
     - 55.8
     - 47.8
     - 37.6
   * - excursion (excursion, short column bench), mV
     - <= 60
     - 27.2
     - 18.0
     - 29.1
     - 46.1
   * - nominal offset (offset), uA
     - -3 to 3
     - 0.001
     - 0.003
     - -0.032
     - 0.030
   * - read access (read, whole column), ns
     - <= 3.5
     - 1.61
     - 2.32
     - 1.81
     - 1.37
   * - bits read wrong (read)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - excursion (read), mV
     - <= 60
     - 23.7
     - 18.2
     - 24.6
     - 43.6

Not run at the crossings: the mismatch rows (offset sigma, excursion and read under mismatch) and the
whole-column pattern and power benches; the drawn core's extracted netlists (these runs use the schematics).
