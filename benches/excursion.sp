* excursion: the selected bitline's largest distance from the clamp level during a read, from the
* wordline's 50 % rise to DOUT's 50 % change, on the column without its sequencer: the wordline
* driver, row load, array, precharge, mux, conveyor pair, delay chain and latch, with the
* sequencer's edges as sources. Row 9 of column 0 holds 0 and row 10 holds 1; each is read once,
* so each bitline carries a cell's current once. A read that returns the wrong value prints no
* figure. Short enough for mismatch samples.
.include spice/conveyor_pair.sp
.include spice/array.sp
.param t1=1n t2=6n

Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vcl vcl_src 0 {vclamp}
Rcl vcl_src vclamp 20
XDC vclamp 0 cap_cmim w=20u l=20u
Von on 0 {vdd}
Voff off 0 0

* the sequencer's order in each read, with its gaps as the synthesised sequencer makes them at the
* fast hot corner (the read bench, 2026-12-25): the other columns parked, the precharge released
* 0.48 ns later, the wordline's 50 % 0.36 ns after that and the sense start 0.24 ns after the
* wordline; slower corners only lengthen the gaps. At the end the reverse.
.param tpark=0 trel=0.45n twl=0.75n tgo=1.05n tend=4.2n trest=4.4n
Vpark park 0 pwl 0 0 {t1+tpark} 0 {t1+tpark+50p} {vdd} {t1+trest} {vdd} {t1+trest+50p} 0
+ {t2+tpark} 0 {t2+tpark+50p} {vdd} {t2+trest} {vdd} {t2+trest+50p} 0
Vpre pre_src 0 pwl 0 0 {t1+trel} 0 {t1+trel+50p} {vdd} {t1+trest} {vdd} {t1+trest+50p} 0
+ {t2+trel} 0 {t2+trel+50p} {vdd} {t2+trest} {vdd} {t2+trest+50p} 0
Rpre pre_src pre_n 200
Vw9 wld9 0 pwl 0 0 {t1+twl} 0 {t1+twl+50p} {vdd} {t1+tend} {vdd} {t1+tend+50p} 0
Vw10 wld10 0 pwl 0 0 {t2+twl} 0 {t2+twl+50p} {vdd} {t2+tend} {vdd} {t2+tend+50p} 0
Vgo go_src 0 pwl 0 0 {t1+tgo} 0 {t1+tgo+50p} {vdd} {t1+tend} {vdd} {t1+tend+50p} 0
+ {t2+tgo} 0 {t2+tgo+50p} {vdd} {t2+tend} {vdd} {t2+tend+50p} 0
Rgo go_src sae_go 200
* column select: column 0 always on; the others on while idle and parked during a read
XPI csel_o park vdd 0 sg13g2_inv_4
XPB cseln_o park vdd 0 sg13g2_buf_4

* wordline drivers and row loads of the two rows read
XWB9 wl9 wld9 vdd 0 sg13g2_buf_8
XWB10 wl10 wld10 vdd 0 sg13g2_buf_8
XRL9 wl9 0 row_load
XRL10 wl10 0 row_load

* the column
XARR bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 off off off off off off off off off wl9 wl10 off off off off off vdd 0 array
XPC0 bl0 blb0 pre_n vclamp vdd precharge
XPC1 bl1 blb1 pre_n vclamp vdd precharge
XPC2 bl2 blb2 pre_n vclamp vdd precharge
XPC3 bl3 blb3 pre_n vclamp vdd precharge
XMUX bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 on csel_o csel_o csel_o off cseln_o cseln_o cseln_o dl dlb vdd 0 colmux
XWD dl dlb off off 0 write_driver
XWDL dl 0 cparasitic c=10f
XWDLB dlb 0 cparasitic c=10f

* sense path
XCP dl dlb vclamp z zb on off off vdd 0 conveyor_pair
.include benches/tap.inc
XDCH sae_go tap0 tap1 sae vdd 0 delay_chain
XLA z zb sae dout done vdd 0 latch
XWZ z 0 cparasitic c=3f
XWZB zb 0 cparasitic c=3f
XWSAE sae 0 cparasitic c=5f
XLOAD dq dout vdd 0 sg13g2_buf_4
XWQ dout 0 cparasitic c=5f

* states: row 10 of column 0 holds 1, every other cell of the array 0 (benches/stimulus/excursion_states.txt,
* written by scripts/gen_stimulus.py); DOUT starts at 1. A cell left out sits at its metastable point in the
* operating point and flips at random in the run
.include benches/stimulus/excursion_states.inc
.ic v(xla.qo)={vdd} v(xla.qn)=0

.control
save v(vdd) v(wl9) v(wl10) v(dout) v(bl0) v(blb0) v(vclamp)
* a step of at most 20 ps: with 0.1 ns, a sample at ff_hot stopped just after the column-select edge
tran 10p 10n 0 20p
let vhalf = v(vdd)[0]/2
set vhalf_v = $&vhalf
* the larger of the two lines' distances, point by point
let dbl = abs(v(bl0) - v(vclamp))
let dblb = abs(v(blb0) - v(vclamp))
let distance = (dbl + dblb + abs(dbl - dblb))/2
let failed = 0
meas tran tw1 when v(wl9)=$vhalf_v rise=1
meas tran td1 when v(dout)=$vhalf_v fall=1
meas tran tw2 when v(wl10)=$vhalf_v rise=1
meas tran td2 when v(dout)=$vhalf_v rise=1
meas tran q1 find v(dout) at=4.4n
meas tran q2 find v(dout) at=9.4n
if q1 gt $vhalf_v
  echo "error: row 9 read as 1, it holds 0"
  let failed = 1
end
if q2 lt $vhalf_v
  echo "error: row 10 read as 0, it holds 1"
  let failed = 1
end
if td1 gt 4.4n
  echo "error: row 9's read ended after its window"
  let failed = 1
end
if td2 gt 9.4n
  echo "error: row 10's read ended after its window"
  let failed = 1
end
if failed eq 0
  set td1_v = $&td1
  set tw1_v = $&tw1
  set td2_v = $&td2
  set tw2_v = $&tw2
  meas tran e1 max distance from=$tw1_v to=$td1_v
  meas tran e2 max distance from=$tw2_v to=$td2_v
  let excursion_mv = 1000*(e1 + e2 + abs(e1 - e2))/2
  let a1 = td1 - tw1
  let a2 = td2 - tw2
  let access_ns = 1e9*(a1 + a2 + abs(a1 - a2))/2
  print excursion_mv access_ns
end
.endc
.end
