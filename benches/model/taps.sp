* model block: the delay chain at each tap, driven as the sequencer drives sae_go and loaded by a latch
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Von on 0 {vdd}
Voff off 0 0
Vgo go_src 0 pwl 0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0
Rgo go_src go 200

* one chain for each tap, each behind its own copy of the sequencer's sae_go driver
Xdrv0 go0 go vdd 0 sg13g2_buf_4
Xdrv1 go1 go vdd 0 sg13g2_buf_4
Xdrv2 go2 go vdd 0 sg13g2_buf_4
Xdrv3 go3 go vdd 0 sg13g2_buf_4
Xch0 go0 off off sae0 vdd 0 delay_chain
Xch1 go1 on off sae1 vdd 0 delay_chain
Xch2 go2 off on sae2 vdd 0 delay_chain
Xch3 go3 on on sae3 vdd 0 delay_chain
Xla0 z0 zb0 sae0 dout0 done0 vdd 0 latch
Xla1 z1 zb1 sae1 dout1 done1 vdd 0 latch
Xla2 z2 zb2 sae2 dout2 done2 vdd 0 latch
Xla3 z3 zb3 sae3 dout3 done3 vdd 0 latch

* the latches' Z sinks, a few microamperes at the reset level
Rz0 z0 0 100k
Rzb0 zb0 0 100k
Rz1 z1 0 100k
Rzb1 zb1 0 100k
Rz2 z2 0 100k
Rzb2 zb2 0 100k
Rz3 z3 0 100k
Rzb3 zb3 0 100k

* wires as in the readpath
XWG0 go0 0 cparasitic c=3f
XWG1 go1 0 cparasitic c=3f
XWG2 go2 0 cparasitic c=3f
XWG3 go3 0 cparasitic c=3f
XWS0 sae0 0 cparasitic c=5f
XWS1 sae1 0 cparasitic c=5f
XWS2 sae2 0 cparasitic c=5f
XWS3 sae3 0 cparasitic c=5f

.control
save v(go0) v(go1) v(go2) v(go3) v(sae0) v(sae1) v(sae2) v(sae3) v(vdd)
tran 5p 7n
wrdata taps_waves.txt v(vdd) v(go0) v(sae0) v(go1) v(sae1) v(go2) v(sae2) v(go3) v(sae3)
.endc
.end
