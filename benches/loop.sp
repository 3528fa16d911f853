* loop: conveyor loop broken at X between M2's source and the load, data line alone and with a selected bitline;
* the conveyor and its bias as schematics (the drawn conveyor pair holds them)
.include spice/ccii.sp
.include spice/conveyor_bias.sp
* inner loop broken at M4's gate with X at its read level
.include spice/array.sp

Vdd vdd 0 {vdd}
Vcl vcl_src 0 {vclamp}
Rcl vcl_src vclamp 50
Ven en_src 0 {vdd}
Ren en_src en 1k
Vz z 0 {vdd-0.6}
Vzb zb 0 {vdd-0.6}
* the other data line of each case, idle at the clamp level
Rdlb1 dlb1 vclamp 1meg
Rdlb2 dlb2 vclamp 1meg
Voff off 0 0
Von_src on_src 0 {vdd}
Ron on_src on 1k

* shared bias; conveyor A on case 1, conveyor B on case 2, a third copy for the inner loop
XBIAS vclamp y g nd en vdd 0 conveyor_bias

* case 1: the data line alone (mux gates off, write driver off); probe between M2's source and X
XA dl1 x1 da1 da1 y z en off g nd vdd 0 ccii
Vprobe1 x1 dl1 dc 0 ac 1
XM1 bl10 bl11 bl12 bl13 blb10 blb11 blb12 blb13 off off off off on on on on dl1 dlb1 vdd 0 colmux
XWD1 dl1 dlb1 off off 0 write_driver
XW1 dl1 0 cparasitic c=10f
XW1B dlb1 0 cparasitic c=10f
XB10 bl10 0 cparasitic c=30f
XB11 bl11 0 cparasitic c=30f
XB12 bl12 0 cparasitic c=30f
XB13 bl13 0 cparasitic c=30f
XBB10 blb10 vclamp cparasitic c=30f
XBB11 blb11 vclamp cparasitic c=30f
XBB12 blb12 vclamp cparasitic c=30f
XBB13 blb13 vclamp cparasitic c=30f
Rb10 bl10 vclamp 1meg
Rb11 bl11 vclamp 1meg
Rb12 bl12 vclamp 1meg
Rb13 bl13 vclamp 1meg

* case 2: column 0 selected, its cell on row 5 reading a 0
XB dl2 x2 da2 da2 y zb en off g nd vdd 0 ccii
Vprobe2 x2 dl2 dc 0 ac 0
XM2 bl20 bl21 bl22 bl23 blb20 blb21 blb22 blb23 on off off off off on on on dl2 dlb2 vdd 0 colmux
XWD2 dl2 dlb2 off off 0 write_driver
XW2 dl2 0 cparasitic c=10f
XW2B dlb2 0 cparasitic c=10f
XA2 bl20 bl21 bl22 bl23 blb20 blb21 blb22 blb23 off off off off off on off off off off off off off off off off vdd 0 array
.nodeset v(xa2.xc0r5.q)=0 v(xa2.xc0r5.qb)={vdd}

* inner loop (M4, M1, M2a, M3a) broken between M3a's diode (DA) and M4's gate (G4), by voltage and by
* current injection (Middlebrook's double injection, so M4's gate load and M3a's impedance both count).
* X is held by 1 F: free at DC, so it sits at the level the conveyor clamps it to, and still at AC.
* read: a cell's read current drawn from X; idle: no cell
XC x3 x3 da3 g43 y z en off g nd vdd 0 ccii
C3 x3 0 1
XPG3 x3 on q3 0 sg13_lv_nmos w=0.15u l=0.13u
XPD3 q3 on 0 0 sg13_lv_nmos w=0.30u l=0.13u
Vinj3 g43 da3 dc 0 ac 0
Iinj3 0 da3 dc 0 ac 0
XD x4 x4 da4 g44 y z en off g nd vdd 0 ccii
C4 x4 0 1
Vinj4 g44 da4 dc 0 ac 0
Iinj4 0 da4 dc 0 ac 0

.control
* voltage injection at X, one case at a time
ac dec 20 1e5 1e11
wrdata loop_dataline.txt v(x1) v(dl1)
alter Vprobe1 acmag=0
alter Vprobe2 acmag=1
ac dec 20 1e5 1e11
wrdata loop_bitline.txt v(x2) v(dl2)
alter Vprobe2 acmag=0
* inner loop, read level: voltage injection, then current injection
alter Vinj3 acmag=1
ac dec 20 1e5 1e11
wrdata inner_read_v.txt v(g43) v(da3)
alter Vinj3 acmag=0
alter Iinj3 acmag=1
ac dec 20 1e5 1e11
wrdata inner_read_i.txt vinj3#branch
alter Iinj3 acmag=0
* inner loop, idle
alter Vinj4 acmag=1
ac dec 20 1e5 1e11
wrdata inner_idle_v.txt v(g44) v(da4)
alter Vinj4 acmag=0
alter Iinj4 acmag=1
ac dec 20 1e5 1e11
wrdata inner_idle_i.txt vinj4#branch
op
print v(x3) v(x4) v(xc.s) v(xd.s) i(vinj3) i(vinj4)
.endc
.end
