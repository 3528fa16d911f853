* precharge: bitline pair to the clamp level and equalize
.subckt precharge BL BLB PRE_N VCLAMP VDD
* 2u: a bitline discharged by a write recovers well inside the precharge phase at ss_cold
XP1 BL PRE_N VCLAMP VDD sg13_lv_pmos w=2u l=0.13u
XP2 BLB PRE_N VCLAMP VDD sg13_lv_pmos w=2u l=0.13u
* 3u equalizer: after a write the written line's conveyor recovers more slowly than its twin (its X mirror's
* diode is starved while the write holds DL low, and recovers through the inner loop, slower as its gain grows);
* with 1u, trial conveyors near these sizes left the pair 12.9 and 13.3 mV apart at most after a write at ss_cold,
* and not within 10 mV (a restored pair) by the next clock rise
XEQ BL PRE_N BLB VDD sg13_lv_pmos w=3u l=0.13u
.ends precharge
