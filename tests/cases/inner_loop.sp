* positive-feedback loop with loaded sides: D is a source of 0.8 v(L) behind 10 kohm, L is 40 kohm || 1 pF;
* its loop gain is A = 0.8 Zl / (Zl + 10 kohm), 0.64 at low frequency (voltage injection alone reads 0.55)
E1 dsrc 0 l 0 0.8
Rd dsrc d 10k
Rl l 0 40k
Cl l 0 1p
Vinj l d dc 0 ac 0
Iinj 0 d dc 0 ac 0
.control
alter Vinj acmag=1
ac dec 20 1e5 1e10
wrdata $vfile v(l) v(d)
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 20 1e5 1e10
wrdata $ifile vinj#branch
.endc
.end
