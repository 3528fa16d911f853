* power: back-to-back reads at 100 MHz, power from every supply, VCLAMP included
.include spice/conveyor_pair.sp
.include spice/array.sp
.include spice/readpath.sp
.include build/sequencer.sp
.include benches/stimulus/power.sp

.include benches/harness.inc


.control
save i(vdd) i(vcl) v(vdd_src) v(vcl_src) v(dout)
tran 20p 222n 0 0.5n
* the eight reads: cycles 14 to 21
let supply_power = -(i(vdd)*v(vdd_src) + i(vcl)*v(vcl_src))
let clamp_power = -i(vcl)*v(vcl_src)
meas tran p_all avg supply_power from=142n to=222n
meas tran p_clamp avg clamp_power from=142n to=222n
let read_power_mw = 1000*p_all
let clamp_power_mw = 1000*p_clamp
print read_power_mw clamp_power_mw
.endc
.end
