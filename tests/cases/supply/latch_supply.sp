* latch: resistance of the supply wiring, a stand-in for the present layout's fingers: each rail finger on its own node, 1 milliohm to a trunk, 1 milliohm from the trunk to the port
*tap vdd_t1 s pmos S A VDD 0.15 0.13
*tap vss_t1 s nmos DONEB R VSS 0.3 0.13
*tap vdd_t2 s pmos DN1 S VDD 0.6 0.13
*tap vdd_t3 s pmos B SAE VDD 1 0.13
*tap vss_t2 s nmos QB1 QO VSS 0.6 0.13
*tap vdd_t4 s pmos DONE DONEB VDD 0.6 0.13
*tap vdd_t5 s pmos B A VDD 1 0.2
*tap vdd_t6 s pmos DOUT QB1 VDD 2 0.13
*tap vss_t3 s nmos QN QO VSS 0.5 0.13
*tap vss_t4 s nmos R B VSS 1 0.13
*tap vdd_t7 s pmos R B VDD 0.15 0.13
*tap vss_t5 s nmos DOUT QB1 VSS 2 0.13
*tap vdd_t8 s pmos DOUT QB1 VDD 2 0.13
*tap vss_t6 s nmos QO QN VSS 0.5 0.13
*tap vss_t7 s nmos DONE DONEB VSS 0.3 0.13
*tap vss_t8 s nmos DONEB S VSS 0.3 0.13
*tap vdd_t9 s pmos A SAE VDD 1 0.13
*tap vdd_t10 s pmos QB1 QO VDD 1.2 0.13
*tap vss_t9 s nmos S A VSS 1 0.13
*tap vdd_t11 s pmos N2 S VDD 1.5 0.13
*tap vdd_t12 s pmos B SAE VDD 1 0.13
*tap vdd_t13 s pmos A SAE VDD 1 0.13
*tap vdd_t14 s pmos N1 R VDD 1.5 0.13
*tap vss_t10 s nmos QO R VSS 0.5 0.13
*tap vdd_t15 s pmos A B VDD 1 0.2
*tap vss_t11 s nmos QN S VSS 0.5 0.13
R1 VDD vdd_trunk 0.001
R2 VSS vss_trunk 0.001
R3 vdd_trunk vdd_t1 0.001
R4 vss_trunk vss_t1 0.001
R5 vdd_trunk vdd_t2 0.001
R6 vdd_trunk vdd_t3 0.001
R7 vss_trunk vss_t2 0.001
R8 vdd_trunk vdd_t4 0.001
R9 vdd_trunk vdd_t5 0.001
R10 vdd_trunk vdd_t6 0.001
R11 vss_trunk vss_t3 0.001
R12 vss_trunk vss_t4 0.001
R13 vdd_trunk vdd_t7 0.001
R14 vss_trunk vss_t5 0.001
R15 vdd_trunk vdd_t8 0.001
R16 vss_trunk vss_t6 0.001
R17 vss_trunk vss_t7 0.001
R18 vss_trunk vss_t8 0.001
R19 vdd_trunk vdd_t9 0.001
R20 vdd_trunk vdd_t10 0.001
R21 vss_trunk vss_t9 0.001
R22 vdd_trunk vdd_t11 0.001
R23 vdd_trunk vdd_t12 0.001
R24 vdd_trunk vdd_t13 0.001
R25 vdd_trunk vdd_t14 0.001
R26 vss_trunk vss_t10 0.001
R27 vdd_trunk vdd_t15 0.001
R28 vss_trunk vss_t11 0.001
