* the shipped delay-chain tap, included by every bench with a delay chain: TAP1 TAP0 = 01, SAE four
* stages after the sense start
.param tap0=1 tap1=0
Vt0 tap0 0 {tap0*vdd}
Vt1 tap1 0 {tap1*vdd}
