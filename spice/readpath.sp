* readpath: the column read path of one IO, with its sequencer, wordline drivers and loads
.subckt readpath CLK RST_N EN WE ROW0 ROW1 ROW2 ROW3 COL0 COL1 DIN TAP0 TAP1 VCLAMP DOUT READY LATE VDD VSS
* sequencer: the stock flow's routed netlist (flow/flow.py --route-only writes it as build/sequencer.sp);
* READY: the bias has woken and requests are taken,
* LATE: a read was cut at the next clock rise without data (rtl/sequencer.sv)
Xseq CLK RST_N EN WE ROW0 ROW1 ROW2 ROW3 COL0 COL1 DIN WLFAR DONE
+ WLD0 WLD1 WLD2 WLD3 WLD4 WLD5 WLD6 WLD7 WLD8 WLD9 WLD10 WLD11 WLD12 WLD13 WLD14 WLD15
+ PRE_N CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 CONV_EN SAE_GO WD WDB READY LATE VDD VSS sequencer

* wordline drivers and the rest of each row (lumped; this IO sits at the far end)
XWB0 WL0 WLD0 VDD VSS sg13g2_buf_8
XWB1 WL1 WLD1 VDD VSS sg13g2_buf_8
XWB2 WL2 WLD2 VDD VSS sg13g2_buf_8
XWB3 WL3 WLD3 VDD VSS sg13g2_buf_8
XWB4 WL4 WLD4 VDD VSS sg13g2_buf_8
XWB5 WL5 WLD5 VDD VSS sg13g2_buf_8
XWB6 WL6 WLD6 VDD VSS sg13g2_buf_8
XWB7 WL7 WLD7 VDD VSS sg13g2_buf_8
XWB8 WL8 WLD8 VDD VSS sg13g2_buf_8
XWB9 WL9 WLD9 VDD VSS sg13g2_buf_8
XWB10 WL10 WLD10 VDD VSS sg13g2_buf_8
XWB11 WL11 WLD11 VDD VSS sg13g2_buf_8
XWB12 WL12 WLD12 VDD VSS sg13g2_buf_8
XWB13 WL13 WLD13 VDD VSS sg13g2_buf_8
XWB14 WL14 WLD14 VDD VSS sg13g2_buf_8
XWB15 WL15 WLD15 VDD VSS sg13g2_buf_8
XRL0 WL0 VSS row_load
XRL1 WL1 VSS row_load
XRL2 WL2 VSS row_load
XRL3 WL3 VSS row_load
XRL4 WL4 VSS row_load
XRL5 WL5 VSS row_load
XRL6 WL6 VSS row_load
XRL7 WL7 VSS row_load
XRL8 WL8 VSS row_load
XRL9 WL9 VSS row_load
XRL10 WL10 VSS row_load
XRL11 WL11 VSS row_load
XRL12 WL12 VSS row_load
XRL13 WL13 VSS row_load
XRL14 WL14 VSS row_load
XRL15 WL15 VSS row_load

* far-end wordline state, returned to the sequencer
XWF0 WFN0 WL0 WL1 WL2 WL3 VDD VSS sg13g2_nor4_1
XWF1 WFN1 WL4 WL5 WL6 WL7 VDD VSS sg13g2_nor4_1
XWF2 WFN2 WL8 WL9 WL10 WL11 VDD VSS sg13g2_nor4_1
XWF3 WFN3 WL12 WL13 WL14 WL15 VDD VSS sg13g2_nor4_1
XWF4 WLFAR WFN0 WFN1 WFN2 WFN3 VDD VSS sg13g2_nand4_1

* cell array: column 0 is the critical one, columns 1 to 3 its mux neighbours
XARR BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS array

* column periphery
XPC0 BL0 BLB0 PRE_N VCLAMP VDD precharge
XPC1 BL1 BLB1 PRE_N VCLAMP VDD precharge
XPC2 BL2 BLB2 PRE_N VCLAMP VDD precharge
XPC3 BL3 BLB3 PRE_N VCLAMP VDD precharge
XMUX BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 DL DLB VDD VSS colmux
XWD DL DLB WD WDB VSS write_driver

* sense path
XCP DL DLB VCLAMP Z ZB CONV_EN WD WDB VDD VSS conveyor_pair
XDC SAE_GO TAP0 TAP1 SAE VDD VSS delay_chain
XLA Z ZB SAE DOUT DONE VDD VSS latch

* wire loads
XWDL DL VSS cparasitic c=10f
XWDLB DLB VSS cparasitic c=10f
XWZ Z VSS cparasitic c=3f
XWZB ZB VSS cparasitic c=3f
XWPREN PRE_N VSS cparasitic c=20f
XWCSEL0 CSEL0 VSS cparasitic c=4f
XWCSEL1 CSEL1 VSS cparasitic c=4f
XWCSEL2 CSEL2 VSS cparasitic c=4f
XWCSEL3 CSEL3 VSS cparasitic c=4f
XWCSELN0 CSEL_N0 VSS cparasitic c=4f
XWCSELN1 CSEL_N1 VSS cparasitic c=4f
XWCSELN2 CSEL_N2 VSS cparasitic c=4f
XWCSELN3 CSEL_N3 VSS cparasitic c=4f
XWSAE SAE VSS cparasitic c=5f
XWDONE DONE VSS cparasitic c=5f
XWWD WD VSS cparasitic c=3f
XWWDB WDB VSS cparasitic c=3f
XWVCLAMP VCLAMP VSS cparasitic c=20f
XWREADY READY VSS cparasitic c=3f
XWLATE LATE VSS cparasitic c=3f
.ends readpath
