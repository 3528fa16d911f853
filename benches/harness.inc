* harness of the whole-column benches: supplies, clock, reset, taps, the readpath and its output load

* truncation-error tolerance: 30 rather than ngspice's 7 (the Newton tolerance stays at reltol 1e-4).
* On the extracted core it reads the same bits and excursion, and access times 0.7 to 1.4 % longer
* (ss_cold 3.071 against 3.050 ns, sf_hot 2.752 against 2.715 ns), in 60 % of the CPU time.
.option trtol=30

* the run starts from an operating point converged with the sequencer in reset: a start from
* all-zero nodes (uic) stalled ngspice at fs_cold, and so did a supply ramp at the cold corners
Vclk clk_src 0 pulse 0 {vdd} 2n 50p 50p 4.95n 10n
Rclk clk_src clk 100
Vrst rst_src 0 pwl 0 0 5n 0 5.05n {vdd}
Rrst rst_src rst_n 1k
.include benches/readpath_top.inc
