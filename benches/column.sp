* column: whole column with the sequencer's gates: a pattern written into all 16 rows, read back, with the half-selected column
.include spice/conveyor_pair.sp
.include spice/array.sp
.include spice/readpath.sp
.include build/sequencer.sp
.include benches/stimulus/column.sp

.include benches/harness.inc


.control
save v(dout) v(xdut.bl0) v(xdut.blb0) v(vclamp) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
tran 20p 503n 0 0.5n
linearize v(dout) v(xdut.bl0) v(xdut.blb0) v(vclamp) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
let wordlines = v(xdut.wl0) + v(xdut.wl1) + v(xdut.wl2) + v(xdut.wl3) + v(xdut.wl4) + v(xdut.wl5) + v(xdut.wl6) + v(xdut.wl7) + v(xdut.wl8) + v(xdut.wl9) + v(xdut.wl10) + v(xdut.wl11) + v(xdut.wl12) + v(xdut.wl13) + v(xdut.wl14) + v(xdut.wl15)
wrdata column_waves.txt v(dout) wordlines v(xdut.bl0) v(xdut.blb0) v(vclamp)
.endc
.end
