* delay_chain: tapped inverter chain, tap chosen on static pins
.subckt delay_chain IN TAP0 TAP1 OUT VDD VSS
* 8 stages of slow inverters (L = 0.38u); taps after 2, 4, 6 and 8 stages (TAP1 TAP0 = 00, 01, 10, 11),
* about 0.14 ns a stage at the slow corners; L = 0.38u puts the shipped tap's SAE 1.36 ns after the
* wordline at ss_cold, where the read meets 2.5 ns and the offset sigma is about 2.5 uA (0.5u: 1.59 ns, 2.09 uA)
XI1P N1 IN VDD VDD sg13_lv_pmos w=0.6u l=0.38u
XI1N N1 IN VSS VSS sg13_lv_nmos w=0.3u l=0.38u
XI2P N2 N1 VDD VDD sg13_lv_pmos w=0.6u l=0.38u
XI2N N2 N1 VSS VSS sg13_lv_nmos w=0.3u l=0.38u
XI3P N3 N2 VDD VDD sg13_lv_pmos w=0.6u l=0.38u
XI3N N3 N2 VSS VSS sg13_lv_nmos w=0.3u l=0.38u
XI4P N4 N3 VDD VDD sg13_lv_pmos w=0.6u l=0.38u
XI4N N4 N3 VSS VSS sg13_lv_nmos w=0.3u l=0.38u
XI5P N5 N4 VDD VDD sg13_lv_pmos w=0.6u l=0.38u
XI5N N5 N4 VSS VSS sg13_lv_nmos w=0.3u l=0.38u
XI6P N6 N5 VDD VDD sg13_lv_pmos w=0.6u l=0.38u
XI6N N6 N5 VSS VSS sg13_lv_nmos w=0.3u l=0.38u
XI7P N7 N6 VDD VDD sg13_lv_pmos w=0.6u l=0.38u
XI7N N7 N6 VSS VSS sg13_lv_nmos w=0.3u l=0.38u
XI8P N8 N7 VDD VDD sg13_lv_pmos w=0.6u l=0.38u
XI8N N8 N7 VSS VSS sg13_lv_nmos w=0.3u l=0.38u

* tap select decode
XT0P T0B TAP0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XT0N T0B TAP0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XT1P T1B TAP1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XT1N T1B TAP1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* tap mux: NMOS series pairs pull M low for the selected tap; taps are even stages, so M is the inverted input
XA0a M N2 A0 VSS sg13_lv_nmos w=0.6u l=0.13u
XA0b A0 T0B A0c VSS sg13_lv_nmos w=0.6u l=0.13u
XA0c A0c T1B F VSS sg13_lv_nmos w=0.6u l=0.13u
XA1a M N4 A1 VSS sg13_lv_nmos w=0.6u l=0.13u
XA1b A1 TAP0 A1c VSS sg13_lv_nmos w=0.6u l=0.13u
XA1c A1c T1B F VSS sg13_lv_nmos w=0.6u l=0.13u
XA2a M N6 A2 VSS sg13_lv_nmos w=0.6u l=0.13u
XA2b A2 T0B A2c VSS sg13_lv_nmos w=0.6u l=0.13u
XA2c A2c TAP1 F VSS sg13_lv_nmos w=0.6u l=0.13u
XA3a M N8 A3 VSS sg13_lv_nmos w=0.6u l=0.13u
XA3b A3 TAP0 A3c VSS sg13_lv_nmos w=0.6u l=0.13u
XA3c A3c TAP1 F VSS sg13_lv_nmos w=0.6u l=0.13u
* the foot and the pull-up both follow IN, so SAE falls as soon as IN does, with no fight against a late tap
XF F IN VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMU M IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* output: SAE = not M, driven for the latch's reset devices
XOP OUT M VDD VDD sg13_lv_pmos w=2u l=0.13u
XON OUT M VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends delay_chain
