* core_offset: input-referred current offset of the drawn sense core (conveyor pair and latch) alone,
* searched on a differential test current into DL and DLB (benches/offset_search.inc)
* the column is replaced by the load it puts on each data line; the test currents step as a cell's
* would, and SAE comes through the delay chain at the shipped tap from a sense start 0.13 ns after the
* step, as in the column's offset bench
.include spice/conveyor_pair.sp
.include spice/ccii.sp
.include spice/conveyor_bias.sp
.include spice/latch.sp
.include spice/delay_chain.sp
.param di=0 icm=10u t_cell=1.2n t_go=1.33n t_stop=7n
Vtstop tstop 0 {t_stop}

Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vcl vcl_src 0 {vclamp}
Rcl vcl_src vclamp 20
XDC vclamp 0 cap_cmim w=20u l=20u
Von on 0 {vdd}
Voff off 0 0
Vgo go_src 0 pwl 0 0 {t_go} 0 {t_go+50p} {vdd}
Rgo go_src sae_go 200
.include benches/tap.inc
XDCH sae_go tap0 tap1 sae vdd 0 delay_chain

* load of the column on each data line, estimated: the data line's wire (10 fF, as in the column's
* benches), the column mux's four transmission gates (junctions and overlaps, about 25 fF), the selected
* bitline (16 cell segments of 0.55 fF, its 16 access junctions and the precharge, about 14 fF), the
* write driver's pull-down (about 3 fF)
XWDL dl 0 cparasitic c=10f
XWMUX dl 0 cparasitic c=25f
XWBL dl 0 cparasitic c=14f
XWWD dl 0 cparasitic c=3f
XWDLB dlb 0 cparasitic c=10f
XWMUXB dlb 0 cparasitic c=25f
XWBLB dlb 0 cparasitic c=14f
XWWDB dlb 0 cparasitic c=3f

* the drawn core: its own wiring comes from extraction; the wires between the two cells and SAE's
XCP dl dlb vclamp z zb on off off vdd 0 conveyor_pair
XLA z zb sae dout done vdd 0 latch
XWZ z 0 cparasitic c=3f
XWZB zb 0 cparasitic c=3f
XWSAE sae 0 cparasitic c=5f

* test currents: common part icm on both lines, di between them, with a wordline's edge
Idl dl 0 pwl 0 0 {t_cell-30p} 0 {t_cell+30p} {icm+di/2}
Idlb dlb 0 pwl 0 0 {t_cell-30p} 0 {t_cell+30p} {icm-di/2}

* nominal cell read current at the clamp level, mismatch off
Vstack stack_d 0 {vclamp}
XPG stack_d vdd stack_q 0 sg13_lv_nmos w=0.15u l=0.13u mm_ok=0
XPD stack_q vdd 0 0 sg13_lv_nmos w=0.30u l=0.13u mm_ok=0

.include benches/offset_search.inc
.end
