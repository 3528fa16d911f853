* latch: cross-coupled current latch fed from the conveyors' Z sinks, with an SR latch holding DOUT
.subckt latch Z ZB SAE DOUT DONE VDD VSS
* reset while SAE is low: both sides at VDD, Z currents flow through the reset devices
XRA A SAE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XRB B SAE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XEQ A SAE B VDD sg13_lv_pmos w=1u l=0.13u ng=2
* cross-coupled pair; the NMOS sources are the Z sinks, so each side falls at its own Z current; four
* fingers each, for the common-centroid rows A B B A B A A B
XNA A B Z VSS sg13_lv_nmos w=2u l=0.2u ng=4
XNB B A ZB VSS sg13_lv_nmos w=2u l=0.2u ng=4
XPA A B VDD VDD sg13_lv_pmos w=1u l=0.2u ng=4
XPB B A VDD VDD sg13_lv_pmos w=1u l=0.2u ng=4
* low-threshold detectors, so the common-mode fall before regeneration does not set the latch
XSAP S A VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XSAN S A VSS VSS sg13_lv_nmos w=1u l=0.13u
XSBP R B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XSBN R B VSS VSS sg13_lv_nmos w=1u l=0.13u
* NOR SR latch: A low sets, B low resets, holds while SAE is low; 0.5u/1.5u, so that with the drawn
* wiring (about 8 fF on each node) it passes the decision on in about 0.1 ns less than at 0.3u/1u (ss_cold)
XN1P1 N1 R VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XN1P2 QO QN N1 VDD sg13_lv_pmos w=1.5u l=0.13u
XN1N1 QO R VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XN1N2 QO QN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XN2P1 N2 S VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XN2P2 QN QO N2 VDD sg13_lv_pmos w=1.5u l=0.13u
XN2N1 QN S VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XN2N2 QN QO VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* DONE: one side has fallen, so the data is in the SR latch; the sequencer ends a read on it
XDNP1 DN1 S VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XDNP2 DONEB R DN1 VDD sg13_lv_pmos w=0.6u l=0.13u
XDNN1 DONEB S VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDNN2 DONEB R VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDIP DONE DONEB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XDIN DONE DONEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* output buffer, 1.2u/0.6u then 4u/2u for DOUT's load (an IO register's buf_4 and 5 fF of wire)
XO1P QB1 QO VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XO1N QB1 QO VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XO2P DOUT QB1 VDD VDD sg13_lv_pmos w=4u l=0.13u
XO2N DOUT QB1 VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends latch
