* conveyor_pair: two matched conveyors on DL and DLB with their shared bias
.subckt conveyor_pair DL DLB VCLAMP Z ZB EN WD WDB VDD VSS
XA DL DL DA DA Y Z EN WD G ND VDD VSS ccii
XB DLB DLB DAB DAB Y ZB EN WDB G ND VDD VSS ccii
XBIAS VCLAMP Y G ND EN VDD VSS conveyor_bias
.ends conveyor_pair
