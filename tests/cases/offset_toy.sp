* a regenerative latch with a known offset for the offset search: BL wins when i(bl) - i(blb) + iplant > 0.
* After SAE rises at 2 ns the latch's difference grows as exp(t / 100 ps) from 10 x the input's,
* and saturates at +-1.2 V, as a real latch's does.
.param di=0 icm=10u iplant=2u t_stop=4n
Vdd vdd 0 1.2
Vtstop tstop 0 {t_stop}
Vsae sae 0 pwl 0 0 2n 0 2.05n 1.2
Vstack stack 0 1
Rstack stack 0 50k
Ibl 0 bl dc {icm+di/2+iplant}
Iblb 0 blb dc {icm-di/2}
Rbl bl 0 1k
Rblb blb 0 1k
.subckt toy bl blb
Ba a 0 v = 0.6 + 0.6*tanh(10*(v(bl) - v(blb))*exp((time - 2n)/100p))
Bb b 0 v = 0.6 - 0.6*tanh(10*(v(bl) - v(blb))*exp((time - 2n)/100p))
Ra a 0 1meg
Rb b 0 1meg
.ends
xla bl blb toy
.include ../../benches/offset_search.inc
.end
