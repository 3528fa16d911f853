* read: whole column on transistors, write then read both values on row 9, the other cells holding 0
.include spice/conveyor_pair.sp
.include spice/array.sp
.include spice/readpath.sp
.include build/sequencer.sp
.include benches/stimulus/read.sp

.include benches/harness.inc

* other cells of the critical column hold 0; row 9 starts at 0 too
.ic v(xdut.xarr.xc0r0.q)=0 v(xdut.xarr.xc0r0.qb)={vdd} v(xdut.xarr.xc0r1.q)=0 v(xdut.xarr.xc0r1.qb)={vdd}
.ic v(xdut.xarr.xc0r2.q)=0 v(xdut.xarr.xc0r2.qb)={vdd} v(xdut.xarr.xc0r3.q)=0 v(xdut.xarr.xc0r3.qb)={vdd}
.ic v(xdut.xarr.xc0r4.q)=0 v(xdut.xarr.xc0r4.qb)={vdd} v(xdut.xarr.xc0r5.q)=0 v(xdut.xarr.xc0r5.qb)={vdd}
.ic v(xdut.xarr.xc0r6.q)=0 v(xdut.xarr.xc0r6.qb)={vdd} v(xdut.xarr.xc0r7.q)=0 v(xdut.xarr.xc0r7.qb)={vdd}
.ic v(xdut.xarr.xc0r8.q)=0 v(xdut.xarr.xc0r8.qb)={vdd} v(xdut.xarr.xc0r9.q)=0 v(xdut.xarr.xc0r9.qb)={vdd}
.ic v(xdut.xarr.xc0r10.q)=0 v(xdut.xarr.xc0r10.qb)={vdd} v(xdut.xarr.xc0r11.q)=0 v(xdut.xarr.xc0r11.qb)={vdd}
.ic v(xdut.xarr.xc0r12.q)=0 v(xdut.xarr.xc0r12.qb)={vdd} v(xdut.xarr.xc0r13.q)=0 v(xdut.xarr.xc0r13.qb)={vdd}
.ic v(xdut.xarr.xc0r14.q)=0 v(xdut.xarr.xc0r14.qb)={vdd} v(xdut.xarr.xc0r15.q)=0 v(xdut.xarr.xc0r15.qb)={vdd}

.control
save v(dout) v(xdut.bl0) v(xdut.blb0) v(vclamp) v(xdut.wl9)
tran 20p 163n 0 0.5n
linearize v(dout) v(xdut.wl9) v(xdut.bl0) v(xdut.blb0) v(vclamp)
wrdata read_waves.txt v(dout) v(xdut.wl9) v(xdut.bl0) v(xdut.blb0) v(vclamp)
.endc
.end
