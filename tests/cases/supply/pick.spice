* pick: two fingers of nearly one width; only one way of giving them the taps of pick_supply.sp serves both
.subckt pick D VDD VSS
X0 D g VSS VSS sg13_lv_nmos w=1.0005u l=1u pre_layout=0
X1 D g VSS VSS sg13_lv_nmos w=0.9995u l=1u pre_layout=0
.ends pick
