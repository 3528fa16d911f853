* toy: resistance of the drawn supply wiring (test case)
*tap vdd_t0 s pmos A G VDD 4 0.5
*tap vdd_t1 s pmos A G VDD 4 0.5
*tap vdd_t7 s pmos G EN VDD 1 0.13
*tap vss_t2 s nmos XN.S A VSS 1.875 1
*tap vss_t3 s nmos XN.D1 B VSS 0.3 0.13
R1 VDD vdd_n 0.5
R2 vdd_n vdd_t0 1
R3 vdd_n vdd_t1 2
R4 vdd_n vdd_t7 3
R5 VSS vss_t2 4
R6 vss_t2 vss_t3 5
