* conveyor_bias: cell-replica bias core and Y replica shared by the two conveyors
.subckt conveyor_bias VCLAMP Y G ND EN VDD VSS
* enable inverter
XIp ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIn ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* four stacks of the cell's access and pull-down devices, gates on
XS1a D VDD S1 VSS sg13_lv_nmos w=0.15u l=0.13u
XS1b S1 VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XS2a D VDD S2 VSS sg13_lv_nmos w=0.15u l=0.13u
XS2b S2 VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XS3a D VDD S3 VSS sg13_lv_nmos w=0.15u l=0.13u
XS3b S3 VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XS4a D VDD S4 VSS sg13_lv_nmos w=0.15u l=0.13u
XS4b S4 VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* reference: 8 units against J's 5, so J = 2.5 x one stack; 4u fingers as J's, in J's group
XMref D G VDD VDD sg13_lv_pmos w=64u l=0.5u ng=16
* holds D at the clamp level: common gate from D into G, gate from the Y replica
XMs G SR D D sg13_lv_pmos w=7.5u l=0.3u
* Ip: tracking sink plus a start-up sink that keeps the core from a dead state
XMnip G ND VSS VSS sg13_lv_nmos w=1u l=1u
XMstart G EN VSS VSS sg13_lv_nmos w=0.15u l=2u
* compensation of the bias loop, dominant pole on G
XCc1 VDD G VDD VDD sg13_lv_pmos w=10u l=5u ng=2
* reset: G high turns every mirror off
XGoff G EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* Y replica: M2r (half of M2) a diode from VCLAMP, M1r (as M1) a diode into Y, fixed sink at SR;
* both are diodes, so the replica holds no loop of its own. It is drawn at half a conveyor's size, not a
* quarter, because its mismatch moves Y, and so both data lines, and set most of the bitline excursion's
* spread over samples (excursion bench, 10 samples at ff_hot, schematic: mean + 3 sigma 57.4 mV with a
* quarter-size replica, 51.9 mV with the replica's mismatch switched off)
* M2r: 72u of M2's 144u at J/2, the same current density as M2
XM2r SR SR VCLAMP VDD sg13_lv_pmos w=72u l=0.3u ng=12
* M1r: 72u as M1, at M1's current, the same density
XM1r Y Y SR VSS sg13_lv_nmos w=72u l=1u ng=12
* J1r: the follower's current, 0.625 J + 0.25 J = 0.875 J, against XJ's 40u for J
XJ1r Y G VDD VDD sg13_lv_pmos w=35u l=0.5u ng=10
* ND: J/2 into XMnd, the unit of the sinks (8u for J)
XMpn ND G VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4
XMnd ND ND VSS VSS sg13_lv_nmos w=4u l=1u
* SR sink: M2r's J/2 plus J1r's 0.875 J, 8u x 1.375
XMnr SR ND VSS VSS sg13_lv_nmos w=11u l=1u ng=2
XYoff Y ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* Y decoupling: both followers' gate-source capacitance couples the data lines into Y
XCy1 VSS Y VSS VSS sg13_lv_nmos w=10u l=10u
XCy2 VSS Y VSS VSS sg13_lv_nmos w=10u l=10u

.ends conveyor_bias
