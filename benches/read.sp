* read: whole column on transistors. A read of row 9 is requested from the first cycle after reset and
* held up through the wake-up count, which the sequencer must ignore until ready; then a write and a
* read of each value on row 9, the other cells holding 0. DOUT starts at 1 and each read changes it,
* so both reads are timed.
.include spice/conveyor_pair.sp
.include spice/array.sp
.include spice/readpath.sp
.include build/sequencer.sp
.include benches/stimulus/read.sp

.include benches/harness.inc

.control
save v(dout) v(xdut.bl0) v(xdut.blb0) v(vclamp) v(vdd) v(ready) v(late) v(clk) v(xdut.sae) v(xdut.xla.a) v(xdut.xla.b)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
+ v(xdut.wlfar) v(xdut.done) v(xdut.sae_go) v(xdut.pre_n)
+ v(xdut.wld0) v(xdut.wld1) v(xdut.wld2) v(xdut.wld3) v(xdut.wld4) v(xdut.wld5) v(xdut.wld6) v(xdut.wld7)
+ v(xdut.wld8) v(xdut.wld9) v(xdut.wld10) v(xdut.wld11) v(xdut.wld12) v(xdut.wld13) v(xdut.wld14) v(xdut.wld15)
tran 20p 143n 0 0.5n
linearize v(dout) v(xdut.bl0) v(xdut.blb0) v(vclamp) v(vdd) v(ready) v(late) v(clk) v(xdut.sae) v(xdut.xla.a) v(xdut.xla.b)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
+ v(xdut.wlfar) v(xdut.done) v(xdut.sae_go) v(xdut.pre_n)
+ v(xdut.wld0) v(xdut.wld1) v(xdut.wld2) v(xdut.wld3) v(xdut.wld4) v(xdut.wld5) v(xdut.wld6) v(xdut.wld7)
+ v(xdut.wld8) v(xdut.wld9) v(xdut.wld10) v(xdut.wld11) v(xdut.wld12) v(xdut.wld13) v(xdut.wld14) v(xdut.wld15)
* the sum of the wordlines: readcheck.py finds each read's wordline in it and checks that no
* wordline rose in a cycle whose request came before ready
let wl_all = v(xdut.wl0)+v(xdut.wl1)+v(xdut.wl2)+v(xdut.wl3)+v(xdut.wl4)+v(xdut.wl5)+v(xdut.wl6)+v(xdut.wl7)+v(xdut.wl8)+v(xdut.wl9)+v(xdut.wl10)+v(xdut.wl11)+v(xdut.wl12)+v(xdut.wl13)+v(xdut.wl14)+v(xdut.wl15)
wrdata read_waves.txt v(dout) wl_all v(xdut.bl0) v(xdut.blb0) v(vclamp)
wrdata read_budget.txt v(clk) v(xdut.sae) v(xdut.xla.a) v(xdut.xla.b)
* the column's returns to the sequencer (wl_far, DONE) and the sequencer's outputs, for readcheck.py --returns
let wld_all = v(xdut.wld0)+v(xdut.wld1)+v(xdut.wld2)+v(xdut.wld3)+v(xdut.wld4)+v(xdut.wld5)+v(xdut.wld6)+v(xdut.wld7)+v(xdut.wld8)+v(xdut.wld9)+v(xdut.wld10)+v(xdut.wld11)+v(xdut.wld12)+v(xdut.wld13)+v(xdut.wld14)+v(xdut.wld15)
wrdata read_returns.txt v(vdd) v(clk) v(xdut.wlfar) v(xdut.done) wld_all v(xdut.sae_go) v(xdut.pre_n) v(xdut.bl0) v(xdut.blb0) v(vclamp)
* ready: first time above half the supply; late: its highest level over the run (a read cut short)
let ready_on = v(ready) gt 0.5*v(vdd)
let t_ready_ns = 1e9*vecmin(time + 1*(1 - ready_on))
let late_max_v = vecmax(v(late))
print t_ready_ns late_max_v
.endc
.end
