* conveyor_pair: resistance of the supply wiring, a stand-in for the present layout's fingers, with 10 ohm in series with conveyor A's J (XA.XJ)
*tap vdd_t1 d nmos VDD Y XB.S 5 1
*tap vdd_t2 s pmos XA.S EN VDD 0.3 0.13
*tap vdd_t3 s pmos DL G VDD 8 0.5
*tap vdd_t4 s pmos XBIAS.D G VDD 8 0.5
*tap vdd_t5 s pmos ND G VDD 5 0.5
*tap vdd_t6 d nmos VDD Y XB.S 5 1
*tap vdd_t7 s pmos XBIAS.D G VDD 8 0.5
*tap vdd_t8 s pmos Y G VDD 3.7 0.5
*tap vdd_t9 s pmos XB.S EN VDD 0.3 0.13
*tap vss_t1 s nmos XBIAS.S1 VDD VSS 0.3 0.13
*tap vss_t2 s nmos XA.DB XA.DB VSS 4 1
*tap vdd_t10 s pmos DLB G VDD 8 0.5
*tap vdd_t11 d nmos VDD Y XA.S 5 1
*tap vss_t3 s nmos XBIAS.S2 VDD VSS 0.3 0.13
*tap vdd_t12 s pmos XBIAS.ENB EN VDD 0.3 0.13
*tap vdd_t13 d nmos VDD Y XB.S 5 1
*tap vdd_t14 d nmos VDD Y XB.S 5 1
*tap vdd_t15 s pmos XBIAS.D G VDD 8 0.5
*tap vss_t4 s nmos Y XBIAS.ENB VSS 0.3 0.13
*tap vdd_t16 s pmos Y G VDD 3.7 0.5
*tap vdd_t17 d nmos VDD Y XB.S 5 1
*tap vdd_t18 s pmos XBIAS.D G VDD 8 0.5
*tap vss_t5 s nmos XBIAS.SR ND VSS 5.7 1
*tap vss_t6 s nmos XA.S DA VSS 2.5 0.5
*tap vdd_t19 d nmos VDD Y XB.S 5 1
*tap vss_t7 s nmos XB.DB XB.DB VSS 4 1
*tap vdd_t20 d nmos VDD Y XB.S 5 1
*tap vdd_t21 s pmos DL G VDD 8 0.5
*tap vdd_t22 d nmos VDD Y XA.S 5 1
*tap vss_t8 s nmos Z XA.DB VSS 4 1
*tap vss_t9 s nmos XBIAS.S3 VDD VSS 0.3 0.13
*tap vss_t10 s nmos XB.DB XB.DB VSS 4 1
*tap vdd_t23 d nmos VDD Y XB.S 5 1
*tap vdd_t24 d nmos VDD Y XB.S 5 1
*tap vss_t11 s nmos XA.S DA VSS 2.5 0.5
*tap vdd_t25 d nmos VDD Y XB.S 5 1
*tap vdd_t26 s pmos DL G VDD 8 0.5
*tap vdd_t27 d nmos VDD Y XA.S 5 1
*tap vdd_t28 s pmos XBIAS.D G VDD 8 0.5
*tap vdd_t29 s pmos ND G VDD 5 0.5
*tap vdd_t30 d nmos VDD Y XA.S 5 1
*tap vdd_t31 d nmos VDD Y XA.S 5 1
*tap vdd_t32 s pmos Y G VDD 3.7 0.5
*tap vdd_t33 s pmos DLB G VDD 8 0.5
*tap vdd_t34 s pmos DLB G VDD 8 0.5
*tap vss_t12 s nmos DAB DAB VSS 2 0.5
*tap vss_t13 s nmos XA.S ND VSS 2.4 1
*tap vdd_t35 d nmos VDD Y XB.S 5 1
*tap vss_t14 s nmos Z XA.DB VSS 4 1
*tap vdd_t36 s pmos ND G VDD 5 0.5
*tap vss_t15 s nmos XB.S WDB VSS 1 0.13
*tap vdd_t37 s pmos DL G VDD 8 0.5
*tap vdd_t38 s pmos XBIAS.D G VDD 8 0.5
*tap vdd_t39 s pmos ND G VDD 5 0.5
*tap vss_t16 s nmos XBIAS.ENB EN VSS 0.15 0.13
*tap vdd_t40 s pmos Y G VDD 3.7 0.5
*tap vdd_t41 s pmos Y G VDD 3.7 0.5
*tap vss_t17 s nmos XBIAS.SR ND VSS 5.7 1
*tap vss_t18 s nmos XA.S WD VSS 1 0.13
*tap vdd_t42 s pmos DLB G VDD 8 0.5
*tap vdd_t43 d nmos VDD Y XB.S 5 1
*tap vss_t19 s nmos XB.S DAB VSS 2.5 0.5
*tap vdd_t44 d nmos VDD Y XA.S 5 1
*tap vss_t20 s nmos ZB XB.DB VSS 4 1
*tap vss_t21 s nmos XB.S ND VSS 2.4 1
*tap vdd_t45 d nmos VDD Y XA.S 5 1
*tap vss_t22 s nmos XBIAS.S4 VDD VSS 0.3 0.13
*tap vdd_t46 s pmos XBIAS.D G VDD 8 0.5
*tap vss_t23 s nmos ND ND VSS 4 1
*tap vss_t24 s nmos G EN VSS 0.15 2
*tap vdd_t47 s pmos G EN VDD 1 0.13
*tap vss_t25 s nmos DA DA VSS 2 0.5
*tap vdd_t48 s pmos Y G VDD 3.7 0.5
*tap vdd_t49 s pmos Y G VDD 3.7 0.5
*tap vdd_t50 s pmos Y G VDD 3.7 0.5
*tap vss_t26 s nmos G ND VSS 1 1
*tap vss_t27 s nmos XB.S DAB VSS 2.5 0.5
*tap vss_t28 s nmos ZB XB.DB VSS 4 1
*tap vdd_t51 d nmos VDD Y XA.S 5 1
*tap vdd_t52 d nmos VDD Y XA.S 5 1
*tap vdd_t53 d nmos VDD Y XA.S 5 1
*tap vdd_t54 s pmos XBIAS.D G VDD 8 0.5
*tap vdd_t55 s pmos DL G VDD 8 0.5
*tap vss_t29 s nmos XA.DB XA.DB VSS 4 1
*tap vdd_t56 s pmos Y G VDD 3.7 0.5
*tap vdd_t57 s pmos Y G VDD 3.7 0.5
*tap vdd_t58 s pmos DLB G VDD 8 0.5
*tap vdd_t59 d nmos VDD Y XA.S 5 1
*tap vdd_t60 d nmos VDD Y XA.S 5 1
R1 VDD vdd_trunk 0.001
R2 VSS vss_trunk 0.001
R3 VDD vdd_ja 10
R4 vdd_trunk vdd_t1 0.001
R5 vdd_trunk vdd_t2 0.001
R6 vdd_ja vdd_t3 0.001
R7 vdd_trunk vdd_t4 0.001
R8 vdd_trunk vdd_t5 0.001
R9 vdd_trunk vdd_t6 0.001
R10 vdd_trunk vdd_t7 0.001
R11 vdd_trunk vdd_t8 0.001
R12 vdd_trunk vdd_t9 0.001
R13 vss_trunk vss_t1 0.001
R14 vss_trunk vss_t2 0.001
R15 vdd_trunk vdd_t10 0.001
R16 vdd_trunk vdd_t11 0.001
R17 vss_trunk vss_t3 0.001
R18 vdd_trunk vdd_t12 0.001
R19 vdd_trunk vdd_t13 0.001
R20 vdd_trunk vdd_t14 0.001
R21 vdd_trunk vdd_t15 0.001
R22 vss_trunk vss_t4 0.001
R23 vdd_trunk vdd_t16 0.001
R24 vdd_trunk vdd_t17 0.001
R25 vdd_trunk vdd_t18 0.001
R26 vss_trunk vss_t5 0.001
R27 vss_trunk vss_t6 0.001
R28 vdd_trunk vdd_t19 0.001
R29 vss_trunk vss_t7 0.001
R30 vdd_trunk vdd_t20 0.001
R31 vdd_ja vdd_t21 0.001
R32 vdd_trunk vdd_t22 0.001
R33 vss_trunk vss_t8 0.001
R34 vss_trunk vss_t9 0.001
R35 vss_trunk vss_t10 0.001
R36 vdd_trunk vdd_t23 0.001
R37 vdd_trunk vdd_t24 0.001
R38 vss_trunk vss_t11 0.001
R39 vdd_trunk vdd_t25 0.001
R40 vdd_ja vdd_t26 0.001
R41 vdd_trunk vdd_t27 0.001
R42 vdd_trunk vdd_t28 0.001
R43 vdd_trunk vdd_t29 0.001
R44 vdd_trunk vdd_t30 0.001
R45 vdd_trunk vdd_t31 0.001
R46 vdd_trunk vdd_t32 0.001
R47 vdd_trunk vdd_t33 0.001
R48 vdd_trunk vdd_t34 0.001
R49 vss_trunk vss_t12 0.001
R50 vss_trunk vss_t13 0.001
R51 vdd_trunk vdd_t35 0.001
R52 vss_trunk vss_t14 0.001
R53 vdd_trunk vdd_t36 0.001
R54 vss_trunk vss_t15 0.001
R55 vdd_ja vdd_t37 0.001
R56 vdd_trunk vdd_t38 0.001
R57 vdd_trunk vdd_t39 0.001
R58 vss_trunk vss_t16 0.001
R59 vdd_trunk vdd_t40 0.001
R60 vdd_trunk vdd_t41 0.001
R61 vss_trunk vss_t17 0.001
R62 vss_trunk vss_t18 0.001
R63 vdd_trunk vdd_t42 0.001
R64 vdd_trunk vdd_t43 0.001
R65 vss_trunk vss_t19 0.001
R66 vdd_trunk vdd_t44 0.001
R67 vss_trunk vss_t20 0.001
R68 vss_trunk vss_t21 0.001
R69 vdd_trunk vdd_t45 0.001
R70 vss_trunk vss_t22 0.001
R71 vdd_trunk vdd_t46 0.001
R72 vss_trunk vss_t23 0.001
R73 vss_trunk vss_t24 0.001
R74 vdd_trunk vdd_t47 0.001
R75 vss_trunk vss_t25 0.001
R76 vdd_trunk vdd_t48 0.001
R77 vdd_trunk vdd_t49 0.001
R78 vdd_trunk vdd_t50 0.001
R79 vss_trunk vss_t26 0.001
R80 vss_trunk vss_t27 0.001
R81 vss_trunk vss_t28 0.001
R82 vdd_trunk vdd_t51 0.001
R83 vdd_trunk vdd_t52 0.001
R84 vdd_trunk vdd_t53 0.001
R85 vdd_trunk vdd_t54 0.001
R86 vdd_ja vdd_t55 0.001
R87 vss_trunk vss_t29 0.001
R88 vdd_trunk vdd_t56 0.001
R89 vdd_trunk vdd_t57 0.001
R90 vdd_trunk vdd_t58 0.001
R91 vdd_trunk vdd_t59 0.001
R92 vdd_trunk vdd_t60 0.001
