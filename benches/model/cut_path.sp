* model block: the sequencer cutting a read, for the clock rise that cuts it to sae_go's fall (t_cut_ns).
* The sequencer (SIGNOFF_NETLIST's, the routed one) with the readpath's loads on the outputs that move in a read:
* the wordline drivers, row 9's load and the far-end OR that returns wl_far, precharge, the column mux, the delay
* chain on sae_go (the shipped tap) and the readpath's wire loads; conv_en, wd and wdb, which hold still through a
* read, carry no load. DONE is held low, so the read taken at the rise at 12 ns (row 9, column 0) lasts past the
* clock's fall until the next rise, at 18 ns, cuts it (sae_go rises 3.5 ns after the read's rise at ss_cold, the
* slowest corner). Reset is released 1 ns before the first clock rise and the clock runs at 1 ns through the wake-up,
* with a longer low phase before the first access is taken, for which the request is set while READY is still low.
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vcl vclamp 0 {vclamp}
.include benches/tap.inc

Vclk clk_src 0 pwl 0 0
+ 2n 0 2.05n {vdd} 2.5n {vdd} 2.55n 0 3n 0 3.05n {vdd} 3.5n {vdd} 3.55n 0 4n 0 4.05n {vdd} 4.5n {vdd} 4.55n 0
+ 5n 0 5.05n {vdd} 5.5n {vdd} 5.55n 0 6n 0 6.05n {vdd} 6.5n {vdd} 6.55n 0 7n 0 7.05n {vdd} 7.5n {vdd} 7.55n 0
+ 8n 0 8.05n {vdd} 8.5n {vdd} 8.55n 0 9n 0 9.05n {vdd} 9.5n {vdd} 9.55n 0 10n 0 10.05n {vdd} 11n {vdd} 11.05n 0
+ 12n 0 12.05n {vdd} 15n {vdd} 15.05n 0
+ 18n 0 18.05n {vdd} 20n {vdd} 20.05n 0
Rclk clk_src clk 100
XWPCK clk 0 cparasitic c=10f
Vrst rst_src 0 pwl 0 0 1n 0 1.05n {vdd}
Rrst rst_src rst_n 1k

* requests: read row 9, column 0 for the rise at 12 ns; EN falls in the read's low phase (the latches stay shut)
VEN_src EN_src 0 pwl 0 0 8.6n 0 8.65n {vdd} 16n {vdd} 16.05n 0
VROW0_src ROW0_src 0 pwl 0 0 8.6n 0 8.65n {vdd}
VROW3_src ROW3_src 0 pwl 0 0 8.6n 0 8.65n {vdd}
REN EN_src EN 1k
RROW0 ROW0_src ROW0 1k
RROW3 ROW3_src ROW3 1k
RWE WE 0 1k
RDIN DIN 0 1k
RROW1 ROW1 0 1k
RROW2 ROW2 0 1k
RCOL0 COL0 0 1k
RCOL1 COL1 0 1k
Vdone done 0 0

Xseq clk rst_n EN WE ROW0 ROW1 ROW2 ROW3 COL0 COL1 DIN wlfar done
+ wld0 wld1 wld2 wld3 wld4 wld5 wld6 wld7 wld8 wld9 wld10 wld11 wld12 wld13 wld14 wld15
+ pre_n csel0 csel1 csel2 csel3 cseln0 cseln1 cseln2 cseln3 conv_en sae_go wd wdb ready late vdd 0 sequencer

* wordline drivers, row 9's load (the other rows stay low) and the far-end OR, as in the readpath
XWB0 wl0 wld0 vdd 0 sg13g2_buf_8
XWB1 wl1 wld1 vdd 0 sg13g2_buf_8
XWB2 wl2 wld2 vdd 0 sg13g2_buf_8
XWB3 wl3 wld3 vdd 0 sg13g2_buf_8
XWB4 wl4 wld4 vdd 0 sg13g2_buf_8
XWB5 wl5 wld5 vdd 0 sg13g2_buf_8
XWB6 wl6 wld6 vdd 0 sg13g2_buf_8
XWB7 wl7 wld7 vdd 0 sg13g2_buf_8
XWB8 wl8 wld8 vdd 0 sg13g2_buf_8
XWB9 wl9 wld9 vdd 0 sg13g2_buf_8
XWB10 wl10 wld10 vdd 0 sg13g2_buf_8
XWB11 wl11 wld11 vdd 0 sg13g2_buf_8
XWB12 wl12 wld12 vdd 0 sg13g2_buf_8
XWB13 wl13 wld13 vdd 0 sg13g2_buf_8
XWB14 wl14 wld14 vdd 0 sg13g2_buf_8
XWB15 wl15 wld15 vdd 0 sg13g2_buf_8
XRL9 wl9 0 row_load
XWF0 wfn0 wl0 wl1 wl2 wl3 vdd 0 sg13g2_nor4_1
XWF1 wfn1 wl4 wl5 wl6 wl7 vdd 0 sg13g2_nor4_1
XWF2 wfn2 wl8 wl9 wl10 wl11 vdd 0 sg13g2_nor4_1
XWF3 wfn3 wl12 wl13 wl14 wl15 vdd 0 sg13g2_nor4_1
XWF4 wlfar wfn0 wfn1 wfn2 wfn3 vdd 0 sg13g2_nand4_1

* precharge and column mux gates, their bitlines and data lines held at the clamp level
XPC0 vclamp vclamp pre_n vclamp vdd precharge
XPC1 vclamp vclamp pre_n vclamp vdd precharge
XPC2 vclamp vclamp pre_n vclamp vdd precharge
XPC3 vclamp vclamp pre_n vclamp vdd precharge
XMUX vclamp vclamp vclamp vclamp vclamp vclamp vclamp vclamp csel0 csel1 csel2 csel3 cseln0 cseln1 cseln2 cseln3
+ vclamp vclamp vdd 0 colmux

* sae_go into the delay chain, SAE loaded as in the readpath
XDCH sae_go tap0 tap1 sae vdd 0 delay_chain
XWSAE sae 0 cparasitic c=5f

* the readpath's wire loads
XWPREN pre_n 0 cparasitic c=20f
XWCSEL0 csel0 0 cparasitic c=4f
XWCSEL1 csel1 0 cparasitic c=4f
XWCSEL2 csel2 0 cparasitic c=4f
XWCSEL3 csel3 0 cparasitic c=4f
XWCSELN0 cseln0 0 cparasitic c=4f
XWCSELN1 cseln1 0 cparasitic c=4f
XWCSELN2 cseln2 0 cparasitic c=4f
XWCSELN3 cseln3 0 cparasitic c=4f
XWREADY ready 0 cparasitic c=3f
XWLATE late 0 cparasitic c=3f

* as in the whole-column benches (benches/harness.inc)
.option trtol=30

.control
save v(vdd) v(clk) v(sae_go) v(late) v(wl9)
tran 20p 20n 0 0.5n
wrdata cut_path_waves.txt v(vdd) v(clk) v(sae_go) v(late) v(wl9)
.endc
.end
