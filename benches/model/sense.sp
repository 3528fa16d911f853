* model block: the sense path of column 0 (bitlines, precharge, mux, conveyor pair, delay chain, latch).
* First a cell is read through its wordline with SAE held off, for the conveyed current's settling; then test
* currents stand in for the cell on the bitlines and SAE rises once they have settled, for the latch's decision
* time at a full margin (both values) and at an eighth of it (both values).
.param mode=0 ibl=0 iblb=0 dout0=1
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vcl vcl_src 0 {vclamp}
Rcl vcl_src vclamp 20
XDC vclamp 0 cap_cmim w=20u l=20u
Von on 0 {vdd}
Voff off 0 0

* precharge off at 1 ns; wordline 9 (cell read) or the test currents at 1.2 ns; SAE from 4.2 to 9.2 ns
Vpre pre_src 0 pwl 0 0 1n 0 1.05n {vdd}
Rpre pre_src pre_n 200
Vwl wl_src 0 pwl 0 0 1.2n 0 1.25n {(1-mode)*vdd}
Xwb wl9 wl_src vdd 0 sg13g2_buf_8
Xrl wl9 0 row_load
Vgo go_src 0 pwl 0 0 4.2n 0 4.25n {mode*vdd} 9.2n {mode*vdd} 9.25n 0
Rgo go_src go 200
Xgo sae_go go vdd 0 sg13g2_buf_4
Ibl bl0 0 pwl 0 0 1.17n 0 1.23n {ibl}
Iblb blb0 0 pwl 0 0 1.17n 0 1.23n {iblb}

* the column with mux on column 0, the write driver idle
XARR bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 off off off off off off off off off wl9 off off off off off off vdd 0 array
XPC0 bl0 blb0 pre_n vclamp vdd precharge
XPC1 bl1 blb1 pre_n vclamp vdd precharge
XPC2 bl2 blb2 pre_n vclamp vdd precharge
XPC3 bl3 blb3 pre_n vclamp vdd precharge
XMUX bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 on off off off off on on on dl dlb vdd 0 colmux
XWD dl dlb off off 0 write_driver
XWDL dl 0 cparasitic c=10f
XWDLB dlb 0 cparasitic c=10f

* sense path; the conveyed currents are read through zero-volt sources
XCP dl dlb vclamp zc zbc on off off vdd 0 conveyor_pair
Vz zc z 0
Vzb zbc zb 0
.include benches/tap.inc
XDCH sae_go tap0 tap1 sae vdd 0 delay_chain
XLA z zb sae dout done vdd 0 latch
XWZ z 0 cparasitic c=3f
XWZB zb 0 cparasitic c=3f
XWSAE sae 0 cparasitic c=5f
XWDONE done 0 cparasitic c=5f
XLOAD dq dout vdd 0 sg13g2_buf_4
XWQ dout 0 cparasitic c=5f
.ic v(xla.qo)={dout0*vdd} v(xla.qn)={(1-dout0)*vdd}

.control
save v(vdd) v(wl9) i(vz) i(vzb) v(sae) v(xla.a) v(xla.b) v(dout) v(done)
tran 5p 7n
wrdata sense_cell.txt v(vdd) v(wl9) i(vz) i(vzb)
alterparam mode=1
alterparam ibl=@ICELL@
alterparam iblb=0
reset
tran 5p 10.5n
wrdata sense_read0.txt v(vdd) v(sae) v(xla.a) v(xla.b) v(dout) v(done)
alterparam ibl=0
alterparam iblb=@ICELL@
alterparam dout0=0
reset
tran 5p 10.5n
wrdata sense_read1.txt v(vdd) v(sae) v(xla.a) v(xla.b) v(dout) v(done)
alterparam ibl=@ICELL_MORE@
alterparam iblb=@ICELL_LESS@
alterparam dout0=1
reset
tran 5p 10.5n
wrdata sense_small0.txt v(vdd) v(sae) v(xla.a) v(xla.b) v(dout) v(done)
alterparam ibl=@ICELL_LESS@
alterparam iblb=@ICELL_MORE@
alterparam dout0=0
reset
tran 5p 10.5n
wrdata sense_small1.txt v(vdd) v(sae) v(xla.a) v(xla.b) v(dout) v(done)
.endc
.end
