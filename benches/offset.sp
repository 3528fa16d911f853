* offset: input-referred current offset of the sense path, searched on a differential test current.
* The read follows a write, as in the column: the write driver pulls DL low for 2 ns, then the
* precharge restores the lines for 4 ns (the column gives 5.4 ns from the write driver's release to the
* next wordline at ff_hot and 100 MHz), then the bitline currents step when a cell would start to conduct, after
* the real precharge is released, and SAE comes through the delay chain at the shipped tap.
.include spice/conveyor_pair.sp
.include spice/array.sp
.param di=0 icm=10u t_w0=0.2n t_w1=2.2n t_pre=6.2n t_cell=6.42n t_go=6.55n t_stop=9.7n
Vtstop tstop 0 {t_stop}

Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vcl vcl_src 0 {vclamp}
Rcl vcl_src vclamp 20
XDC vclamp 0 cap_cmim w=20u l=20u
Von on 0 {vdd}
Voff off 0 0
* precharge off through the write, on from its end until the read
Vpre pre_src 0 pwl 0 0 {t_w0-0.1n} 0 {t_w0-0.05n} {vdd} {t_w1+0.1n} {vdd} {t_w1+0.15n} 0 {t_pre} 0 {t_pre+50p} {vdd}
Rpre pre_src pre_n 200
Vgo go_src 0 pwl 0 0 {t_go} 0 {t_go+50p} {vdd}
Rgo go_src sae_go 200

* the column: array with its wordlines off, precharge, mux on column 0, write driver on DL
XARR bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 off off off off off off off off off off off off off off off off vdd 0 array
XPC0 bl0 blb0 pre_n vclamp vdd precharge
XPC1 bl1 blb1 pre_n vclamp vdd precharge
XPC2 bl2 blb2 pre_n vclamp vdd precharge
XPC3 bl3 blb3 pre_n vclamp vdd precharge
XMUX bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 on off off off off on on on dl dlb vdd 0 colmux
XWD dl dlb wd off 0 write_driver
Vwd wd 0 pwl 0 0 {t_w0} 0 {t_w0+50p} {vdd} {t_w1} {vdd} {t_w1+50p} 0
XWDL dl 0 cparasitic c=10f
XWDLB dlb 0 cparasitic c=10f

* sense path
XCP dl dlb vclamp z zb on wd off vdd 0 conveyor_pair
.include benches/tap.inc
XDCH sae_go tap0 tap1 sae vdd 0 delay_chain
XLA z zb sae dout done vdd 0 latch
XWZ z 0 cparasitic c=3f
XWZB zb 0 cparasitic c=3f

* test currents: common part icm on both lines, di between them, with a wordline's edge
Ibl bl0 0 pwl 0 0 {t_cell-30p} 0 {t_cell+30p} {icm+di/2}
Iblb blb0 0 pwl 0 0 {t_cell-30p} 0 {t_cell+30p} {icm-di/2}

* nominal cell read current at the clamp level, mismatch off
Vstack stack_d 0 {vclamp}
XPG stack_d vdd stack_q 0 sg13_lv_nmos w=0.15u l=0.13u mm_ok=0
XPD stack_q vdd 0 0 sg13_lv_nmos w=0.30u l=0.13u mm_ok=0

.include benches/offset_search.inc
.end
