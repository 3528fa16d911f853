* model edge: a read of row 9, column 0 at the sensing edge, on transistors (benches/model_edge.py).
* The sense path of benches/model/sense.sp, with the delay chain at its shortest tap (TAP1 TAP0 = 00): the cell is
* read through its wordline (rising at 1.2 ns), sae_go rises when it would in a whole read (the wordline's 50 % point
* plus t_wl_far and t_sense of the model's parameters) and stays high for the sense window, and a DC test current
* drawn from the other bitline opposes the cell's read current from the operating point on. The cells and DOUT's
* latch start from their .ic values in a converged operating point (DOUT at the value not read).
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vcl vcl_src 0 {vclamp}
Rcl vcl_src vclamp 20
XDC vclamp 0 cap_cmim w=20u l=20u
Von on 0 {vdd}
Voff off 0 0

* precharge off at 1 ns; wordline 9 at 1.2 ns; sae_go's driver from @GO_RISE@ to @GO_FALL@
Vpre pre_src 0 pwl 0 0 1n 0 1.05n {vdd}
Rpre pre_src pre_n 200
Vwl wl_src 0 pwl 0 0 1.2n 0 1.25n {vdd}
Xwb wl9 wl_src vdd 0 sg13g2_buf_8
Xrl wl9 0 row_load
Vgo go_src 0 pwl 0 0 @GO_RISE@ 0 @GO_RISE_END@ {vdd} @GO_FALL@ {vdd} @GO_FALL_END@ 0
Rgo go_src go 200
Xgo sae_go go vdd 0 sg13g2_buf_4
* the test current, drawn from the bitline that the cell does not pull
Ibl bl0 0 dc @IBL@
Iblb blb0 0 dc @IBLB@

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

* sense path; the conveyed currents are read through zero-volt sources; the shortest tap
XCP dl dlb vclamp zc zbc on off off vdd 0 conveyor_pair
Vz zc z 0
Vzb zbc zb 0
Vt0 tap0 0 0
Vt1 tap1 0 0
XDCH sae_go tap0 tap1 sae vdd 0 delay_chain
XLA z zb sae dout done vdd 0 latch
XWZ z 0 cparasitic c=3f
XWZB zb 0 cparasitic c=3f
XWSAE sae 0 cparasitic c=5f
XWDONE done 0 cparasitic c=5f
XLOAD dq dout vdd 0 sg13g2_buf_4
XWQ dout 0 cparasitic c=5f
.ic v(xla.qo)=@DOUT0@ v(xla.qn)=@DOUT0_N@

.control
save v(vdd) v(wl9) v(sae_go) v(sae) v(xla.a) v(xla.b) v(dout) i(vz) i(vzb)
tran 5p @STOP@
wrdata @WAVES@ v(vdd) v(wl9) v(sae_go) v(sae) v(xla.a) v(xla.b) v(dout) i(vz) i(vzb)
.endc
.end
