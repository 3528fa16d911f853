* latch: cross-coupled current latch fed from the conveyors' Z sinks, with an SR latch holding DOUT
.subckt latch Z ZB SAE DOUT DONE VDD VSS
* reset while SAE is low: both sides at VDD, Z currents flow through the reset devices
XRA A SAE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XRB B SAE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XEQ A SAE B VDD sg13_lv_pmos w=1u l=0.13u ng=2
* cross-coupled pair; the NMOS sources are the Z sinks, so each side falls at its own Z current.
* Four fingers each, for the common-centroid rows A B B A | B A A B; 4u and 2u, twice the old sizes,
* so that the drawn rows' wiring on A and B (about 19 fF each) costs less speed and the latch less offset
XNA A B Z VSS sg13_lv_nmos w=4u l=0.2u ng=4
XNB B A ZB VSS sg13_lv_nmos w=4u l=0.2u ng=4
XPA A B VDD VDD sg13_lv_pmos w=2u l=0.2u ng=4
XPB B A VDD VDD sg13_lv_pmos w=2u l=0.2u ng=4
* low-threshold detectors, so the common-mode fall before regeneration does not set the latch.
* PMOS: two 0.15u fingers, 35 uA at ss_cold with A at 0.1 V against 18 uA for one 0.15u finger (a
* 0.15u finger carries more per um than a wider one); off while A is high, it adds little to A.
* NMOS: 2u, twice the pull-up and twice the pull-down of 0.15u/1u, so the threshold stays below the
* common-mode level of A and B (0.47 to 0.54 V over the corners) where 0.15u/1u had it
XSAP S A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=2
XSAN S A VSS VSS sg13_lv_nmos w=2u l=0.13u
XSBP R B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=2
XSBN R B VSS VSS sg13_lv_nmos w=2u l=0.13u
* NOR SR latch: S high sets (QN falls), R high resets (QO falls), holds while SAE is low.
* 1u NMOS on S and R: the first output falls as soon as S or R rises; 0.6u PMOS on S and R, light
* on the detectors, and 1u PMOS on the other output: the second output crosses half the supply
* before DONE rises at every corner; 0.3u NMOS on the other output only holds
XN1P1 N1 R VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XN1P2 QO QN N1 VDD sg13_lv_pmos w=1u l=0.13u
XN1N1 QO R VSS VSS sg13_lv_nmos w=1u l=0.13u
XN1N2 QO QN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN2P1 N2 S VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XN2P2 QN QO N2 VDD sg13_lv_pmos w=1u l=0.13u
XN2N1 QN S VSS VSS sg13_lv_nmos w=1u l=0.13u
XN2N2 QN QO VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* DONE: one side has fallen and the SR latch holds the data; the sequencer ends a read on it.
* NOR of S and R at 0.15u NMOS and 0.3u PMOS, light on the detectors; its inverter's PMOS at
* 0.3u/0.25u, so that DONE rises 15 to 140 ps after the SR latch's second output has crossed half
* the supply (both values, every corner); 0.3u NMOS, DONE falls 0.66 ns after SAE at ss_cold
XDNP1 DN1 S VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XDNP2 DONEB R DN1 VDD sg13_lv_pmos w=0.3u l=0.13u
XDNN1 DONEB S VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XDNN2 DONEB R VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XDIP DONE DONEB VDD VDD sg13_lv_pmos w=0.3u l=0.25u
XDIN DONE DONEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* output: DOUT = NOR(QN, R), one gate after R for a read of 0 and two after S for a read of 1, and
* QN alone (= not QO) while R is low, through the reset. For DOUT's load (an IO register's buf_4 and
* 5 fF of wire): 1.5u NMOS on R, 2u + 2u PMOS in series; 0.5u NMOS on QN only holds DOUT low once R
* has fallen
XOP1 N3 R VDD VDD sg13_lv_pmos w=2u l=0.13u
XOP2 DOUT QN N3 VDD sg13_lv_pmos w=2u l=0.13u
XON1 DOUT QN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XON2 DOUT R VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends latch
