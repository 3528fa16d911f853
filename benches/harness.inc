* harness of the whole-column benches: supplies, clock, reset, taps, the readpath and its output load

* truncation-error tolerance: 30 rather than ngspice's 7 (the Newton tolerance stays at reltol 1e-4).
* On the extracted core it reads the same bits and excursion, and access times 0.7 to 1.4 % longer
* (ss_cold 3.071 against 3.050 ns, sf_hot 2.752 against 2.715 ns), in 60 % of the CPU time.
.option trtol=30

* the run starts from an operating point converged with the sequencer in reset: a start from
* all-zero nodes (uic) stalled ngspice at fs_cold, and so did a supply ramp at the cold corners
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vcl vcl_src 0 {vclamp}
Rcl vcl_src vclamp 20
XDC vclamp 0 cap_cmim w=20u l=20u
Vclk clk_src 0 pulse 0 {vdd} 2n 50p 50p 4.95n 10n
Rclk clk_src clk 100
Vrst rst_src 0 pwl 0 0 5n 0 5.05n {vdd}
Rrst rst_src rst_n 1k
.include benches/tap.inc

XDUT clk rst_n EN WE ROW0 ROW1 ROW2 ROW3 COL0 COL1 DIN tap0 tap1 vclamp dout ready late vdd 0 readpath

* each input arrives on a wire of about 10 fF from its driver
XWPEN EN 0 cparasitic c=10f
XWPWE WE 0 cparasitic c=10f
XWPR0 ROW0 0 cparasitic c=10f
XWPR1 ROW1 0 cparasitic c=10f
XWPR2 ROW2 0 cparasitic c=10f
XWPR3 ROW3 0 cparasitic c=10f
XWPC0 COL0 0 cparasitic c=10f
XWPC1 COL1 0 cparasitic c=10f
XWPD DIN 0 cparasitic c=10f
XWPCK clk 0 cparasitic c=10f
XWPRS rst_n 0 cparasitic c=10f

* DOUT's output latch starts at 1, so that the first read of a 0 toggles DOUT and is timed
.ic v(xdut.xla.qo)={vdd} v(xdut.xla.qn)=0

* DOUT drives an IO's output register
XLOAD dq dout vdd 0 sg13g2_buf_4
XWQ dout 0 cparasitic c=5f
