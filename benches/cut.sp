* cut: whole column on transistors, reads of a 1 cut by an early clock rise, each after a read of 0
* The clock, the requests and the cells' power-up states come from cut_stimulus.inc, which benches/cut.py
* writes into the run folder: reset and the wake-up at 5 ns a cycle, writes of 1 to row 9 and 0 to row 5 at 10 ns,
* then for each cut time a read of row 5 (a 0, so DOUT is 0), a read of row 9 whose clock cycle is cut short, and the
* 7 ns cycle whose request the cut drops.
.include spice/array.sp
.include spice/readpath.sp
.include cut_stimulus.inc

* as in the whole-column benches (benches/harness.inc): truncation-error tolerance 30, and a start from an
* operating point converged with the sequencer in reset
.option trtol=30
Rclk clk_src clk 100
Vrst rst_src 0 pwl 0 0 5n 0 5.05n {vdd}
Rrst rst_src rst_n 1k
.include benches/readpath_top.inc

.control
save v(vdd) v(clk) v(dout) v(late) v(xdut.sae_go) v(xdut.sae) v(xdut.xla.a) v(xdut.xla.b) v(xdut.done) v(xdut.wl9)
tran 20p @TSTOP@ 0 0.5n
linearize v(vdd) v(clk) v(dout) v(late) v(xdut.sae_go) v(xdut.sae) v(xdut.xla.a) v(xdut.xla.b) v(xdut.done) v(xdut.wl9)
wrdata cut_waves.txt v(vdd) v(clk) v(dout) v(late) v(xdut.sae_go) v(xdut.sae) v(xdut.xla.a) v(xdut.xla.b) v(xdut.done) v(xdut.wl9)
.endc
.end
