* bias: conveyor bias J against a bit cell's read current, both with the bitline at the clamp level
* the conveyor and its bias as schematics (the drawn conveyor pair holds them)
.include spice/ccii.sp
.include spice/conveyor_bias.sp
Vdd vdd 0 {vdd}
Vcl vcl_src 0 {vclamp}
Rcl vcl_src vclamp 50
Ven en_src 0 {vdd}
Ren en_src en 1k
XBIAS vclamp y g nd en vdd 0 conveyor_bias
* one conveyor with X held at the clamp level and M2 open: all of J flows into Vj
XCJ xj xm2 da da y z en 0 g nd vdd 0 ccii
Vj xj 0 {vclamp}
Vz z 0 {vdd-0.6}
XCL y 0 cparasitic c=20f

* the cell, reading its 0 onto a bitline held at the clamp level
Vbl bl 0 {vclamp}
Vblb blb 0 {vclamp}
Vwl wl_src 0 {vdd}
Rwl wl_src wl 1k
XCELL bl blb wl vdd 0 bitcell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.control
tran 10p 20n
meas tran j_amp avg i(vj) from=15n to=20n
meas tran bl_amp avg i(vbl) from=15n to=20n
meas tran q_end find v(xcell.q) at=20n
* the cell must still hold its 0, else the current is not a read current
if q_end > 0.4
  echo "error: the cell lost its 0 while read"
else
  let j_over_icell = -j_amp/bl_amp
  let j_ua = 1e6*j_amp
  let icell_ua = -1e6*bl_amp
  print j_over_icell j_ua icell_ua
end
.endc
.end
