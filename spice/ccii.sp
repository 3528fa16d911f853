* ccii: class A current conveyor (CCII+), X clamps the data line, Z sinks a copy of M2b's current
* XM2 is M2's source, tied to X by the pair; a port of its own so the loop can be broken there
* DA (M3a's diode) and G4 (M4's gate) are tied by the pair; ports of their own so the inner loop can be broken
.subckt ccii X XM2 DA G4 Y Z EN WR BIAS BIASN VDD VSS
* bias current J, mirrored from the bias core (5 units of 8u/0.5u); long enough to match the other conveyor,
* 4u fingers in pairs for the common-centroid group with the other conveyor's J and the bias reference
XJ X BIAS VDD VDD sg13_lv_pmos w=40u l=0.5u ng=10
* source follower, carries N*a*I2 + Is = 0.875 J; 72u keeps it in weak inversion, where gm1 per amp
* is largest: the inner loop gain N*a*gm2/gm1 falls as gm1 grows, and M1 grows with M2 to hold it
XM1 VDD Y S VSS sg13_lv_nmos w=72u l=1u ng=12
* M2 split a = 1/4: M2a closes the fast X loop, M2b feeds the matched Z mirror; 144u in all keeps
* M2 deep enough in weak inversion that gm2 (rx = (1 - k)/gms2) holds at slow transistors, 1.08 V and
* 125 C, where J is least and kT/q largest, and gives M4 headroom at ss_cold; 4.5u fingers, so that M2a
* has an even number of finger pairs for its common-centroid group with M2b
XM2a DA S XM2 VDD sg13_lv_pmos w=36u l=0.3u ng=8
XM2b DB S XM2 VDD sg13_lv_pmos w=108u l=0.3u ng=24
* X loop mirror, N = 2.5, from equal 1.5u fingers (2 and 5 pairs); 1.5u long so that N holds while M4's
* drain (S) moves with the supply, 0.4 V at 1.08 V against 0.65 V at 1.32 V: at 0.5u, N rose 8 % at
* ff_hot and with it the inner gain, which bounds how far rx can be lowered elsewhere; not longer, since
* the mirror's gate capacitance slows the X loop (excursion, recovery after a write)
XM3a DA DA VSS VSS sg13_lv_nmos w=6u l=1.5u ng=4
XM4 S G4 VSS VSS sg13_lv_nmos w=15u l=1.5u ng=10
* standing sink Is = 0.25 J from the bias (XMnd's 4u carries J/2): keeps S near its level whenever M2 is
* cut off (a write on this line), and its share of M1's current sets the inner loop gain, about
* 0.625/(0.625 + 0.25) = 0.71 in deep weak inversion, 0.67 at most as simulated (ff_hot)
XMis S BIASN VSS VSS sg13_lv_nmos w=2u l=1u
* Z mirror, 1:1, sized for matching; 2.5u fingers, two pairs each
XM3b DB DB VSS VSS sg13_lv_nmos w=10u l=1.2u ng=4
XM5 Z DB VSS VSS sg13_lv_nmos w=10u l=1.2u ng=4
* off in reset: S high cuts M2, M3, M4, M5
XMoff S EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* write on this line: X is pulled to ground, so M2 and M4 stop and S would float up; hold S low
* until the write releases, so that M2 conducts at once when X comes back
XMwr S WR VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends ccii
