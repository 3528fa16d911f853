* read: whole column on transistors, write then read both values on row 9, the other cells holding 0;
* DOUT starts at 1 and each read changes it, so both reads are timed
.include spice/conveyor_pair.sp
.include spice/array.sp
.include spice/readpath.sp
.include build/sequencer.sp
.include benches/stimulus/read.sp

.include benches/harness.inc

.control
save v(dout) v(xdut.bl0) v(xdut.blb0) v(vclamp) v(xdut.wl9) v(clk) v(xdut.sae) v(xdut.xla.a) v(xdut.xla.b)
tran 20p 143n 0 0.5n
linearize v(dout) v(xdut.wl9) v(xdut.bl0) v(xdut.blb0) v(vclamp) v(clk) v(xdut.sae) v(xdut.xla.a) v(xdut.xla.b)
wrdata read_waves.txt v(dout) v(xdut.wl9) v(xdut.bl0) v(xdut.blb0) v(vclamp)
wrdata read_budget.txt v(clk) v(xdut.sae) v(xdut.xla.a) v(xdut.xla.b)
.endc
.end
