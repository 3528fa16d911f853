* model block: a bit cell's read current, its bitlines held at the clamp level and its wordline on
Vdd vdd 0 {vdd}
Vbl bl 0 {vclamp}
Vblb blb 0 {vclamp}
Vwl wl 0 {vdd}
Xcell bl blb wl vdd 0 bitcell
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

.control
op
let i_cell_ua = -1e6*i(vbl)
let q_v = v(xcell.q)
print i_cell_ua q_v
.endc
.end
