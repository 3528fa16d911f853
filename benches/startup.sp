* startup: supply ramp in reset, then enable; J and Y after the wake-up time against their settled values
* the conveyor and its bias as schematics (the drawn conveyor pair holds them)
.include spice/ccii.sp
.include spice/conveyor_bias.sp
.param t_ramp=200n t_enable=300n t_wake=100n
Vdd vdd_src 0 pwl 0 0 {t_ramp} {vdd}
Rdd vdd_src vdd 2
Vcl vcl_src 0 pwl 0 0 {t_ramp} {vclamp}
Rcl vcl_src vclamp 50
Ven en_src 0 pwl 0 0 {t_enable} 0 {t_enable+100p} {vdd}
Ren en_src en 1k
XBIAS vclamp y g nd en vdd 0 conveyor_bias
XCJ xj xm2 da da y z en 0 g nd vdd 0 ccii
Vj xj 0 pwl 0 0 {t_ramp} {vclamp}
Vz z 0 pwl 0 0 {t_ramp} {vdd-0.6}
XCL y 0 cparasitic c=20f

* the same bias at full supply, enabled, for the settled values from the operating point
Vdd2 vdd2 0 {vdd}
Vcl2 vclamp2 0 {vclamp}
XBIAS2 vclamp2 y2 g2 nd2 vdd2 vdd2 0 conveyor_bias
XCJ2 xj2 xm22 da2 da2 y2 z2 vdd2 0 g2 nd2 vdd2 0 ccii
Vj2 xj2 0 {vclamp}
Vz2 z2 0 {vdd-0.6}
XCL2 y2 0 cparasitic c=20f

.control
* settled: the operating point at full supply, enabled
op
let j_settled = i(vj2)
let y_settled = v(y2)
* from zero: ramp, reset, enable
tran 100p 400n uic
meas tran j_woken find i(vj) at=400n
meas tran j_reset find i(vj) at=290n
meas tran y_woken find v(y) at=400n
let bias_error_pct = 100*abs(j_woken - op1.j_settled)/op1.j_settled
let y_error_mv = 1000*(y_woken - op1.y_settled)
let j_settled_ua = 1e6*op1.j_settled
let j_reset_ua = 1e6*j_reset
print bias_error_pct y_error_mv j_settled_ua j_reset_ua
* settle time: from enable to the last sample where J or Y lies more than 2 % from its settled value
* (on a 100 ps grid, so it is late by at most 0.1 ns)
linearize i(vj) v(y)
let j_off = abs(i(vj) - op1.j_settled) gt 0.02*abs(op1.j_settled)
let y_off = abs(v(y) - op1.y_settled) gt 0.02*abs(op1.y_settled)
let off_after_enable = ((j_off + y_off) gt 0) * (time ge 300n)
let t_settle_ns = 1e9*(vecmax(time*off_after_enable) + 100p - 300n)
let j_settle_ns = 1e9*(vecmax(time*j_off*(time ge 300n)) + 100p - 300n)
let y_settle_ns = 1e9*(vecmax(time*y_off*(time ge 300n)) + 100p - 300n)
print t_settle_ns j_settle_ns y_settle_ns
.endc
.end
