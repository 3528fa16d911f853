* model block: the sequencer, wordline drivers and row loads in place in the readpath, for the wordline's delays.
* The clock runs at 2 ns through reset and the bias wake-up, then a write of 1 to row 9, column 0 (clock high
* for 5 ns) and a read of it with the clock high for 1 ns only, so that the read ends on sense_done at every corner.
Vclk clk_src 0 pwl 0 0
+ 2n 0 2.05n {vdd} 3n {vdd} 3.05n 0 4n 0 4.05n {vdd} 5n {vdd} 5.05n 0 6n 0 6.05n {vdd} 7n {vdd} 7.05n 0 8n 0 8.05n {vdd} 9n {vdd} 9.05n 0
+ 10n 0 10.05n {vdd} 11n {vdd} 11.05n 0 12n 0 12.05n {vdd} 13n {vdd} 13.05n 0 14n 0 14.05n {vdd} 15n {vdd} 15.05n 0 16n 0 16.05n {vdd} 17n {vdd} 17.05n 0
+ 18n 0 18.05n {vdd} 19n {vdd} 19.05n 0 20n 0 20.05n {vdd} 21n {vdd} 21.05n 0 22n 0 22.05n {vdd} 23n {vdd} 23.05n 0
+ 24n 0 24.05n {vdd} 29n {vdd} 29.05n 0
+ 34n 0 34.05n {vdd} 35n {vdd} 35.05n 0
+ 44n 0 44.05n {vdd} 49n {vdd} 49.05n 0
Rclk clk_src clk 100
Vrst rst_src 0 pwl 0 0 5n 0 5.05n {vdd}
Rrst rst_src rst_n 1k

* requests: write 1 to row 9, column 0 for the rise at 24 ns, read it for the rise at 34 ns
VEN_src EN_src 0 pwl 0 0 21.5n 0 21.55n {vdd} 40n {vdd} 40.05n 0
VWE_src WE_src 0 pwl 0 0 21.5n 0 21.55n {vdd} 30n {vdd} 30.05n 0
VDIN_src DIN_src 0 pwl 0 0 21.5n 0 21.55n {vdd}
VROW0_src ROW0_src 0 pwl 0 0 21.5n 0 21.55n {vdd}
VROW3_src ROW3_src 0 pwl 0 0 21.5n 0 21.55n {vdd}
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
tran 20p 48n 0 0.5n
wrdata wordline_waves.txt v(vdd) v(clk) v(xdut.wl9) v(xdut.wlfar) v(xdut.sae_go) v(xdut.done) v(xdut.xarr.xc0r9.q)
.endc
.end
