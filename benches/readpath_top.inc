* the readpath with its supplies, taps, input wires and output load, under a bench's own clock and reset
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vcl vcl_src 0 {vclamp}
Rcl vcl_src vclamp 20
XDC vclamp 0 cap_cmim w=20u l=20u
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
