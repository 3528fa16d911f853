* model block: the sequencer, wordline drivers and row loads in place in the readpath, for the wordline's delays.
* The clock runs at 4 ns through reset and the bias wake-up, then a write of 1 to row 9, column 0 (clock high
* for 5 ns) and a read of it with the clock high for 1 ns only, so that the read ends on sense_done at every corner.
Vclk clk_src 0 pwl 0 0
+ 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0 10n 0 10.05n {vdd} 12n {vdd} 12.05n 0
+ 14n 0 14.05n {vdd} 16n {vdd} 16.05n 0 18n 0 18.05n {vdd} 20n {vdd} 20.05n 0 22n 0 22.05n {vdd} 24n {vdd} 24.05n 0
+ 26n 0 26.05n {vdd} 28n {vdd} 28.05n 0 30n 0 30.05n {vdd} 32n {vdd} 32.05n 0 34n 0 34.05n {vdd} 36n {vdd} 36.05n 0
+ 38n 0 38.05n {vdd} 40n {vdd} 40.05n 0
+ 42n 0 42.05n {vdd} 47n {vdd} 47.05n 0
+ 52n 0 52.05n {vdd} 53n {vdd} 53.05n 0
+ 62n 0 62.05n {vdd} 67n {vdd} 67.05n 0
Rclk clk_src clk 100
Vrst rst_src 0 pwl 0 0 5n 0 5.05n {vdd}
Rrst rst_src rst_n 1k

* requests: write 1 to row 9, column 0 for the rise at 42 ns, read it for the rise at 52 ns
VEN_src EN_src 0 pwl 0 0 38.5n 0 38.55n {vdd} 58n {vdd} 58.05n 0
VWE_src WE_src 0 pwl 0 0 38.5n 0 38.55n {vdd} 48n {vdd} 48.05n 0
VDIN_src DIN_src 0 pwl 0 0 38.5n 0 38.55n {vdd}
VROW0_src ROW0_src 0 pwl 0 0 38.5n 0 38.55n {vdd}
VROW3_src ROW3_src 0 pwl 0 0 38.5n 0 38.55n {vdd}
REN EN_src EN 1k
RWE WE_src WE 1k
RDIN DIN_src DIN 1k
RROW0 ROW0_src ROW0 1k
RROW3 ROW3_src ROW3 1k
RROW1 ROW1 0 1k
RROW2 ROW2 0 1k
RCOL0 COL0 0 1k
RCOL1 COL1 0 1k

* as in the whole-column benches (benches/harness.inc)
.option trtol=30
.include benches/readpath_top.inc

.control
save v(vdd) v(clk) v(xdut.wl9) v(xdut.wlfar) v(xdut.sae_go) v(xdut.done) v(xdut.xarr.xc0r9.q)
tran 20p 66n 0 0.5n
wrdata wordline_waves.txt v(vdd) v(clk) v(xdut.wl9) v(xdut.wlfar) v(xdut.sae_go) v(xdut.done) v(xdut.xarr.xc0r9.q)
.endc
.end
