* pick: the tap of node a fits both fingers, the tap of node b only the wider (test case)
*tap a s nmos D G VSS 1.0 1
*tap b s nmos D G VSS 1.0014 1
R1 VSS a 1
R2 VSS b 2
