Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in.
Figures are schematic simulations of the named bench at the named corner.

Wide single-finger devices
--------------------------
A 40 um PMOS drawn as one finger needed a higher VSG than a 20 um one at the same current.
The kit's PSP model is fitted for widths up to 10 um, and outside that range it does not scale.
Every device wider than 10 um is now split into fingers of 10 um or less.

Y replica offset from DIBL
--------------------------
The first Y replica left the data lines 30 to 40 mV above VCLAMP (``rx`` bench, ``vx_offset_mv``).
The replica's M1 is diode-connected, so it runs at about half the drain voltage of the conveyor's M1,
and at L = 0.3 um drain-induced barrier lowering moved its VGS by about 15 mV.
M1 and its replica now use L = 1 um and equal finger widths, which brought the offset to 1 to 26 mV over the corners.

Negative X resistance at sf_hot
-------------------------------
With M1 at W/L = 10 the inner gain k exceeded 1 at sf_hot and ``rx`` measured -6.8 ohm (finding R3 of the review).
M2 was in weak inversion while M1 was in moderate inversion, so gm/I of M2 exceeded the source gm/I of M1.
M1 now has W/L = 20, so both sit at similar inversion levels and k stays near 1/n.

Ringing of both data lines through Y
------------------------------------
At precharge release both data lines rang with a period of about 1.5 ns and dipped 110 mV (exploration deck at tt).
Y is shared by both followers, and their gate-source capacitance coupled the data lines into a node held only by a diode.
Y now has 1.4 pF of MOS decoupling.

Column select kick at precharge release
---------------------------------------
Turning the three unselected column gates off while precharge was released lifted the data line by up to 180 mV
through the 16 um mux PMOS overlap capacitance, and the conveyor took about a nanosecond to remove the charge
(``read`` bench at tt, ``bl_excursion_mv`` = 255 mV).
The sequencer now releases precharge only after the unselected columns are off, so the precharge absorbs the kick.

Loop broken at X gave no loop gain
----------------------------------
Tian's probe between the data line and M2's source gave a loop gain of -100 dB at every frequency.
At X both sides are one-ports, so the break carries no return ratio of a controlled source.
The loop bench now takes the minor-loop gain Zload/Zconveyor by voltage injection (Middlebrook),
which decides stability once the conveyor with X held is stable on its own, the condition of the inner-gain row.

Slow bias start-up at ss_cold
-----------------------------
A 20 ns transient from zero gave J = 12 uA at ss_cold instead of 80 uA.
The start-up sink of the bias core (0.15/4 um) charged the compensation capacitance too slowly when cold.
It is now 0.15/2 um, and the startup bench holds J within 0.5 % of its settled value 100 ns after enable at every corner.

Conveyor dead after a write
---------------------------
After writing a 0, the next read of that column returned the old value (``read`` bench at tt).
With X pulled to ground, M2 and M4 stop and nothing pulls S down, so S floated to 0.8 to 1 V.
When X came back M2 stayed cut off for more than 7 ns, and the data line sat near 1.16 V.
The fix has three parts: M2's well is on VDD (its well capacitance had coupled the rising data line into S),
the write pulls S low through the WR pin, and a standing sink (J/8 then, 0.3 J since the inner-gain repair below)
holds S near its level whenever M2 is off. The conveyor now recovers in about 2 ns of the precharge phase.

Wire resistance model missing
-----------------------------
``Rparasitic`` lies in a model file that the corner sections do not load, so the row load could not use it.
The 100 ohm of the wordline is left out. It adds about 10 ps against the driver's edge.

Reads cut off by the clock's fall at ss_cold
--------------------------------------------
At ss_cold the interlocks put the wordline 2.5 ns after CLK rises, and DOUT arrived about 0.3 ns after CLK fell,
so every read failed (``read`` bench at ss_cold).
A read now lasts until the latch reports its data: the latch has a DONE output, and the sequencer's access
extension latch holds the wordline and sense enable until DONE, so a slow read eats into the precharge phase.
The read at ss_cold then gave 3.11 ns with no bit wrong.

Operating point of the whole column at ss_cold
----------------------------------------------
With the sequencer's latches in the netlist the DC operating point did not converge at ss_cold.
The column benches then started from all nodes at zero (``uic``) while the sequencer was held in reset.
At fs_cold that start stopped the read bench at 0.32 ns (timestep too small at the EN pin), and so did some
mismatch samples at ss_cold; a supply ramp from zero with the sequencer in reset stalled the same way at the cold corners.
The cause of the failed operating point: at ss, -40 C the nodes between two off transistors (the tap multiplexer's
series stacks in the delay chain, the standard cells' stacks) have almost no conductance, and the kit's PSP models,
compiled for OSDI, get no ``gmin`` from the simulator, so the matrix was singular and every node came out NaN.
The fix is the simulator option ``rshunt=1e12``, 1 pA/V from every node to ground, three orders below the
cold corner's leakage and the bias core's start-up current; the benches now converge the operating point with the
sequencer in reset (benches/harness.inc) and no bench starts from ``uic``.

Interpolated output with a large maximum step
---------------------------------------------
``.options interp`` together with a maximum step of 0.5 ns wrote garbage values (kilovolts) to the waveform file.
The benches now ``linearize`` the saved vectors after the run instead.

Inner gain read through M2's gate-source capacitance
----------------------------------------------------
The first loop bench printed the conveyor's inner gain as 1.15 at ff_hot, with its peak at 1.78 GHz and -125 deg.
That figure was not a loop gain: with the loop opened at X, M2's gate-source capacitance couples X straight to S.
The loop bench now breaks the inner loop (M2a, M3a to M4, back to M2's source through M1) at M4's gate, with the
cell's read current on X so that every device sits at its read bias, and takes the loop gain from a voltage and a
current injection (Middlebrook's double injection). The idle conveyor is measured too. With the first-cut sizes the
true gain was 0.76 to 0.91 over the corners, close to +1, where the conveyor latches and rx changes sign.

Inner gain above the project's 0.7
----------------------------------
In weak inversion the inner gain is about N a I2 / (N a I2 + Is), the share of M1's current that M2 returns through
the mirror (N = 2.5, a = 1/4, Is the standing sink on S). Three attempts, judged on the loop and rx benches (worst corner named):

1. Standing sink raised from J/8 to J/4: inner gain at most 0.708 (ff_hot), still above 0.7.
2. Standing sink 0.3 J, M1 widened from 20 to 60 um and M2 from 60 to 120 um, so that both stay in weak inversion,
   where the gain is set by the current ratio; the Y replica scaled with them: inner gain at most 0.674 (ff_hot),
   rx at most 373 ohm (sf_hot), X offset -12.8 to +10.5 mV. Kept.
3. M1 at 65 um on top of attempt 2: inner gain 0.658, but rx 386 ohm and an X offset of 20 mV. Not kept.

Phase margin of 180 degrees with no crossing
--------------------------------------------
With the wider M2 the minor-loop gain at X no longer fell below 1 within the sweep: at high frequency it levels off
at the ratio of the capacitances on the two sides of M2's gate-source capacitance, above 1. The margin routine looked
only for a crossing of 1, found none and printed 180 degrees, which would have passed any loop.
It now takes the least distance of the phase from 180 degrees over every frequency where the gain is at least 1, with
the crossings interpolated, and prints the least distance of the Nyquist plot from -1 (``modulus_margin``) beside it.
Its tests include a loop that never crosses 1 and whose margin is known.

Transient stops at the cold corners
-----------------------------------
With the converged start, the read bench still stopped at ss_cold and fs_cold at about 7.2 ns, where the clock
falls (timestep too small, trouble with node en). Tightening only the current tolerance (``abstol=1e-15``) let ss_cold
through but stopped tt at 155 ns and fs_cold again at 7.2 ns, so it was dropped. With ``reltol=1e-4`` every corner ran,
and the access time converged: at tt 2.272 ns with the default tolerance, 2.198 ns at 1e-4 and 2.184 ns at 1e-5
(schematic, read bench). The benches now run with ``reltol=1e-4``, and each input pin carries the 10 fF of its wire.

Sixty-four cells at their metastable point
------------------------------------------
The whole sign-off run then stopped the column bench at ss_cold at 5.7 ns (timestep too small, node en).
The column bench set no state for the cells, so the operating point put all 64 cells of the array at their
metastable point (both nodes at 0.52 V), from which identical cells resolve together once the sequencer leaves reset.
Every whole-column bench now gives each cell a power-up state, typed out with the stimulus by scripts/gen_stimulus.py:
the complement of the first value the bench writes into it, so that every first write flips its cell, and 0 elsewhere.

A read in the first cycles after reset
--------------------------------------
A read requested in the first cycle after reset, before the conveyor bias had woken, got no data: the latch's DONE
never came, and the read extension, cleared only by DONE, held the wordline from 13.5 to 37.5 ns (tt). BL0 fell
to 0 V, the request latches stayed shut (they open only with precharge on), the write of the next cycle was lost,
and the cycle after that repeated the stale read (finding D3 of the review).
The sequencer takes no request until ``ready``: a wake-up count of 7 clock rises after ``conv_en`` rises, then
``ready`` at the next clock fall, so a request is taken whole or not at all. The startup bench's settle time (J and
Y within 2 % of their settled values) is at most 59.5 ns (sf_hot; 55.9 ns at ss_cold), against 70 ns of count at
100 MHz. A read extension now also ends at the next clock rise at the latest: a flop samples ``pre_n`` at each rise,
and precharge still off means that the previous read still runs, so that cycle clears the extension, starts no
access from the stale request and raises ``late`` until the next completed read or reset.
The firstread bench (since folded into the read bench) requested a read from the first cycle after reset on; no
wordline rose before ``ready``, and the write and read of each value after it read right at tt and ss_cold. With
the sequencer before the fix, the same bench raised a wordline in all 9 held-off cycles at tt.

Offset search probed too early
------------------------------
To spend fewer transients per mismatch sample, the offset search was first made a false-position search on
the latch's difference 0.25 ns after SAE rises. On one ss_cold sample it returned -3.185 uA where bisection on
the decision gives -3.091 uA: at that time the difference had not yet committed to the sign it ends with, so its
zero lay 0.09 uA away from the trip point. The search now uses the decision's sign at the end of the transient
and, for its size, the difference that regeneration started from: with |A - B| last crossing 50 and 200 mV at
t1 and t2, tau = (t2 - t1)/ln 4 and the start is 50 mV x exp(-(t1 - t_sae)/tau), which grows in proportion to
the distance from the trip point. It found -3.095 uA on the same sample in 6 transients, against 14 for
bisection, and plants of -2, 5, 19 and -0.3 uA in a regenerative toy latch to within 0.01 uA (tests).

A slow latch taken for its trip point
-------------------------------------
The search first ended wherever the latch had not reached VDD/2 by the end of the transient, taking such a point
for the trip point. On the first drawn core the latch still sat under 200 mV 2 ns after SAE, so every sample
ended at di = 0 and the row read 0 uA. The search now ends only where the difference stays under 200 mV (below
that it cannot time the regeneration), the core's bench runs 5.7 ns past the sense start, and the wiring that
slowed the latch was removed from the layout (below).

Excursion bench with the precharge released at the wordline
-----------------------------------------------------------
The first short excursion bench released the precharge 0.1 ns before raising the wordline and gave 63.9 mV at
ff_hot, against 43.8 mV in the whole-column read bench: the precharge's gate kick (+80 mV) met the cell's pull.
In the synthesised sequencer at ff_hot (the read bench) the unselected columns park 0.30 ns after the clock,
the precharge is released 0.48 ns later, and the wordline's 50 % comes 0.36 ns after that. The bench now uses
these gaps, the shortest of the five corners, and gives 40.2 to 50.8 mV over 10 samples.

Offset search comparisons across netlist changes
------------------------------------------------
Sample 3 of the offset bench at ss_cold moved from 0.88 to 5.46 uA when the bench gained its write phase. The
write was not the cause: without it, and with the old timing, the same deck gives 5.46 uA, and at the read's
start every conveyor node is within 1 mV of its state without the write. Adding or removing elements (here the
delay chain's twelve stages) changes which mismatch draw each device gets, so a sample number names the same
draws only within one netlist. Comparisons between designs are made on the sigma of 30 samples.

Sense core layout
=================

Failures met while drawing the conveyor pair and the latch (layout/sense_core.py); figures are the
``core_offset`` bench of signoff/sense_core.toml at ss_cold on the extracted netlists, unless named otherwise.

Offset of 19.5 uA from the channel's track order
-------------------------------------------------
The first drawing passed DRC and LVS, but the extracted core showed an input-referred offset of 19.5 uA with no
mismatch (schematic: 0.005 uA). Every net has one Metal3 track in the channel between the NMOS and PMOS rows, and the
tracks ran about 200 um side by side in the order the nets were met: DL sat next to VSS (27 fF) and DLB next to Z
(18 fF), and the same held for the latch's A and B. The two sides' nets now sit in mirror order between VSS and VDD
(``... VSS, WD, DA, XA.DB, XA.S, Z, DL | DLB, ZB, XB.S, XB.DB, DAB, WDB, VDD``), twins run the same length, and the
nets common to both sides go below VSS. The offset fell to 7.8 uA.

Vertical wires of unequal length
--------------------------------
Each vertical wire stopped at its own track, so the wires of one side, whose tracks lie further from the PMOS row,
ran up to 5 um longer beside their neighbours than the other side's (DL to XA.S 21 fF, DLB to XB.S 17 fF). Every
vertical wire now crosses the whole channel whatever its track. The conveyor pair's couplings became even, but the
offset went back to 19 uA: taking out the latch's extracted capacitances alone left 14.9 uA, taking out the pair's
alone left 0.08 uA, so the rest was in the latch.

Latch decision moved by a femtofarad of SAE coupling
----------------------------------------------------
In the latch, SAE coupled 2.0 fF into B and 0.65 fF into A, and B carried 2 fF more than A, from which fingers stood
next to which in the rows (XRB's drain next to XEQ's gate, and so on). SAE's edge puts about 1.5 fC more on B, which
the Z currents need 15 uA of difference to undo within the decision time. The latch is now two mirror-image halves
about the cross-coupled pair: the B side's fingers are the A side's flipped left to right and placed in reverse
order, XEQ is split into two fingers, one of them flipped, and the cross-coupled devices are four fingers each in
A B B A | B A A B, which keeps their common centroid. The DONE gate and the output buffer, which have no twin, come
after the mirrored part. The script checks that each twin has the mirrored nets and the same size, so a resize of
one side alone stops it. The offset with no mismatch is now -0.03 uA.

SAE too early in the first offset bench
---------------------------------------
The first core_offset deck fired SAE 0.6 ns after the test currents stepped, a guess at the delay chain's tap.
The chain's shipped tap takes 1.69 ns at ss_cold (sae_go to SAE, measured alone), so the column's offset bench fires
SAE 1.85 ns after its test currents. Sensed 0.6 ns after the step, the extracted core, slower for its wiring and
for the junctions of fingers that share no diffusion, read a mismatch sigma of 4.96 uA (schematic 2.54 uA, 12
samples). With the column's times (step at 1.2 ns, SAE at 3.05 ns) it reads 2.78 uA (schematic 1.92 uA, 12 samples).

Wiring capacitance of one PCell per finger and tracks along the whole row
-------------------------------------------------------------------------
The first drawing passed DRC and LVS, but every finger was its own ng=1 PCell, every terminal went into the
channel on a vertical wire across the whole channel, and every net had a Metal3 track along the whole row
(200 um in the conveyor pair). Extracted wiring capacitance (the C elements of build/extracted/CELL.spice, summed
per net): in the latch 63 fF on each of A and B (their devices carry under 10 fF), QO 36, QN 31, R 29, S 27,
Z/ZB 21; in the conveyor pair DL/DLB 172 fF each (the conveyors' X node), XA.S/XB.S 202, XA.DB/XB.DB 132/129,
Y 221, G 179, DA/DAB 69, VCLAMP 81, ND 65. The extracted latch had not regenerated 2 ns after SAE at ss_cold
(difference under 200 mV), so the offset benches could not decide and the column's read access collapsed.

Each device (or each half of a matched one) is now one multi-finger PCell with its fingers sharing diffusion,
strapped on the spot: sources on the row's rail run straight out of the far side onto the tie strip, the other
terminals reach the channel on one short vertical wire each, which stops at its own track, and a track runs only
between the pins it joins. Each conveyor's devices lie together, the two conveyors mirror images about the bias;
the latch is two mirror-image halves. Tracks are packed by cost (run beside other tracks, vertical wire, channel
height), the nets with mostly PMOS pins from the top of the channel. The cells shrank from 200 x 36 um to
160 x 31 um (conveyor pair) and from 50 x 17 um to 43 x 13 um (latch). Wiring capacitance now: latch A 9.4 fF,
B 9.4, QO 8.0, QN 7.5, R 8.8, S 6.1, Z/ZB 0.8; conveyor pair DL/DLB 19.9, XA.S/XB.S 22.7/22.5, XA.DB/XB.DB
15.5/15.4, DA/DAB 6.3/6.2, Y 70.0, G 45.0, VCLAMP 4.0, ND 19.8; every pair of twins within 1.2 %. Of Y's 70 fF,
58.6 are the devices' own as Magic extracts them (the gate area of the followers M1, of XCy1/XCy2 and of M1r,
and their strips beside the gates, measured on each device alone), which no wiring removes. core_offset at
ss_cold: 2.83 uA sigma over 30 samples, mean -0.64 uA (schematic: 2.28 uA). The column's read bench at sf_hot
on the extracted core: t_access 2.71 ns (2.19 ns on schematics; 2.67 to 2.79 ns over 10 mismatch samples),
bl_excursion 23.5 mV, no bit error in any sample.

A and B on neighbouring heights: SAE's coupling
-----------------------------------------------
A and B cross at the latch's centre (each goes to the other half's cross-coupled gates), so their tracks take two
neighbouring heights. With SAE's track in the channel two heights below B (three below A), SAE coupled 1.74 fF
into B and 1.34 fF into A, and six mismatch samples read offsets of -0.2 to 7.0 uA (mean 3.8 uA). With SAE on
Metal5 over the PMOS row but A on the channel's top height, beside every PMOS pin's via stack, SAE still coupled
0.83 fF into A and 0.72 fF into B, and the core read -1.29 uA with no mismatch. The pair now has an empty height on
either side and starts one height in from the channel's edge, and each side's vertical wires reach across both
heights, so that both have the same wire lengths: SAE couples 0.73 fF into A and 0.69 fF into B, and the offset
with no mismatch is -0.42 uA.

Slow data path out of the drawn latch
-------------------------------------
On the extracted core the read took 3.05 ns at ss_cold and 2.71 ns at sf_hot, against 2.19 ns on the schematic at
sf_hot. The read bench's budget put most of the difference after the decision: from |A - B| = VDD/2 to DOUT's
50 % took 1.16 ns at ss_cold (0.44 ns at sf_hot on the schematic, 0.83 ns extracted), the detectors, the NOR latch
and the two output inverters driving their drawn wiring of 6 to 9 fF a node. Three attempts:
(1) both detectors, the NOR latch and the output inverters twice as wide: 2.90 ns at ss_cold and 2.60 ns at
sf_hot, but the core's offset over 12 samples at ss_cold rose from 2.82 to 3.61 uA (the detectors load A and B);
(2) the NOR latch at 0.5u/1.5u and the output inverters at 1.2u/0.6u and 4u/2u, the detectors as they were:
2.95 ns at ss_cold and the core's offset 2.69 uA over the same 12 samples, which is kept;
(3) the shorter delay tap (4 stages instead of 8), which took 0.84 ns off WL to SAE (review finding D7).
The stretch row (2.5 ns) stays missed at ss_cold and sf_hot on the extracted core; the specification's 3.5 ns holds.

Column bench at a looser relative tolerance
-------------------------------------------
To bring CI under its CPU limit, the pattern bench, which judges bits alone, was run at reltol 1e-3: 7.5 instead of
17 minutes a corner, and the right bits at ss_cold and fs_cold, but at tt it stopped at 354.9 ns (timestep too
small at the EN pin). Instead the whole-column benches keep reltol 1e-4 and take ngspice's truncation-error
tolerance trtol from 7 to 30: the pattern then takes 10.7 to 11.2 minutes a corner (tt, ss_cold, fs_cold) with the
same bits, and the read bench gives access times 0.7 to 1.4 % longer than at trtol 7 on the extracted core
(ss_cold 3.071 against 3.050 ns, sf_hot 2.752 against 2.715 ns), the same excursion and read power within 0.1 %.
The short excursion bench at trtol 30 stopped in 1 or 2 of 10 mismatch samples at ff_hot (timestep too small at
1.12 ns, node vdd, just after the column-select edge); it runs at ngspice's default, where it takes 10 to 14 s a sample.

Bitline excursion under mismatch: the Y replica
-----------------------------------------------
On the extracted core the excursion bench gave mean + 3 sigma 59.5 mV over 10 samples at ff_hot, against 60 (review
finding D2). Switching mismatch off in groups on the schematic (10 samples each) showed where the spread came from:
with the Y replica's devices ideal the spread fell to 45.6 to 49.4 mV (mean + 3 sigma 51.9 mV); with the X-loop
mirror ideal, or the J sources, it stayed (60.2 and 59.4 mV). The replica sets Y, and so both data lines' level,
and was drawn at a quarter of a conveyor. It is now half a conveyor (M2r 60u, M1r 60u, J1r 37u, its sink 11.4u),
at the same current densities: 55.9 mV extracted (42.7 to 54.6 mV), the bias's settle time 34.2 ns at sf_hot and
39.8 ns at ss_cold (59.5 and 55.9 ns before, from the replica's doubled current into Y), rx unchanged.

Column model: a latch window too short at the slow corner
---------------------------------------------------------
The model bench's sense block first held SAE high for 2 ns. At ss_cold the delay chain takes 1.2 ns and the latch's
decision and DOUT another 1.4 ns, so SAE fell before the small-margin reads had decided and the bench stopped
with no DONE fall. SAE now stays high for 5 ns in those runs.

Column model: an unknown far-end wordline at start
--------------------------------------------------
The model's wl_far was driven only on a change of the wordlines, so it stayed unknown until the first access, and
through the sequencer's read-back gates every output went unknown and every read returned x. wl_far now starts at 0.

Column model: a sense start shorter than the delay chain
---------------------------------------------------------
A reset in a read's access phase dropped sae_go 0.2 ns after it rose. The model scheduled SAE's rise after its
fall, so SAE stayed high with sae_go low, and the next read got no decision (found by the logic bench). Each edge
of sae_go and of each wordline is now numbered, and a later edge cancels a pending one, as the delay chain's foot
follows sae_go in the circuit.

Sense core redrawn for matching and supplies
============================================

Failures met while redrawing the conveyor pair and the latch with matched groups in common centroid, wide rails
and the network of their resistance (layout/sense_core.py). Capacitances are the C elements of the extracted
netlist summed per net (``signoff extract``); offsets with no mismatch are ``core_offset`` or ``core_supply`` at
ss_cold.

Common-centroid latch rows: twice the wiring on A and B
--------------------------------------------------------
The cross-coupled NMOS and PMOS pairs were first drawn as one-finger PCells in A B B A | B A A B, every terminal on
its own wire into the channel, with the logic's tracks over them: A carried 25 fF of wiring (9.4 fF in the old
two-finger drawing), 13 fF of it to B, and the latch took 0.50 ns from 50 to 200 mV of difference against 0.29 ns.
The extractor couples parallel wires as one over their spacing, so the long pin wires of A and B side by side
cost most. Each PMOS finger now stands over its NMOS twin, A and B are twisted pairs with an empty height between
them, the logic's nets go elsewhere (below), and the cross-coupled devices are twice their old size (XNA, XNB 4 um;
XPA, XPB 2 um), which doubles their gm at little more wiring: A carries 18.0 fF, and the latch regenerates in
0.32 ns (50 to 200 mV, core_offset with no mismatch).

Offsets of 0.4 to 1.2 uA from what lay beside one half
------------------------------------------------------
With the halves mirror images the core still read 0.4 to 1.2 uA with no mismatch, while A and B differed by 0.2
to 0.4 fF. Three causes were found in turn, with an XOR of the drawing against its mirror image: XEQ's bars were
ordered by net name, which the mirror does not keep (A's bar nearest the active in one half, B's in the other);
the logic stood 0.5 um beyond the B half, so that B's outer pins saw its wires and A's saw the cell's edge; and
S ran over both halves while R ran over one. (The section above says that the old latch's cross-coupled devices were drawn
A B B A | B A A B; in that drawing they were two fingers side by side. It holds for this one.) Bars are now ordered by the group's own order, the logic stands
3 um off, and S leaves the A half over the PMOS row on Metal5, placed 2.5 um off the cell's outer edge so that
its vertical wire couples nothing of A's (at 0.75 um it coupled 0.13 fF more to A than R to B). The core now reads
-0.12 uA with ideal rails and -0.09 uA with the drawn supply wiring.

The mirrored conveyor's pins on the far strip
---------------------------------------------
Conveyor B's groups kept conveyor A's typed pin choices, keyed by A's net names, so B took the default: DLB's track
ran to the far end of B's M2 group, and DLB carried 41 fF of wiring against DL's 31 fF. The mirror now renames the
choices with the nets.

A feed that reached no port
---------------------------
The first supply network of the conveyor pair left the J group's rail unconnected: its feed and the VDD port fell
on one point of the Metal3 bar, and the network named that point after the port alone. The supply bench stopped
(``node vdd1_170 reaches neither VDD nor VSS``). A second node at one point is now joined to the first.

A rail at minimum width that the offset does not see
----------------------------------------------------
The planted rail fault was meant to be caught by the core's offset with the supply wiring. In the symmetric
drawing it is not: each rail of either cell with its resistance multiplied by 11 (2.2 um down to 0.2 um) moved
that offset by at most 0.22 uA (the conveyor pair's VSS rail; VDD pieces and the latch's rails under 0.01 uA),
because the J group has a feed of its own and every matched group draws its current through one stretch of rail.
The fault is caught by the drop of the rail instead (project rows ``core_supply_vdd_drop`` and
``core_supply_vss_drop``, at most 6 mV at every corner; the VSS rail at 0.4 um drops 10.0 mV at ff_hot in the CI run of f8014b0).

Read access after the redraw
----------------------------
On the redrawn core with the old latch the read took 3.43 ns at ss_cold (2.95 ns on the old core): 0.51 ns from SAE
to the decision and 1.32 ns from the decision to DOUT, S and R carrying their long tracks. In turn: the latch's
data path with DOUT as NOR(QN, R) and stronger detectors, the cross-coupled pairs at twice their size and S over
the PMOS row brought it to 2.69 ns (SAE to decision 0.49, decision to DOUT 0.61 ns).

Stretch access against the offset
---------------------------------
Three attempts at 2.5 ns at ss_cold, on the redrawn core (read bench; offset bench over the 30 samples of the CI
row):

1. The shipped tap, 4 stages of L = 0.5u (SAE 1.59 ns after the wordline): 2.69 ns; offset sigma 2.09 uA.
2. The tap of 2 stages (SAE 1.19 ns): 2.43 ns; offset sigma 2.60 uA on the same draws, 24 % more. Not kept.
3. The stages at L = 0.38u, the tap of 4 stages (SAE 1.36 ns): 2.46 ns at ss_cold, 2.12 ns at sf_hot; offset
   sigma 2.52 uA. Kept; the 200-sample run is in doc/offset_long.rst.

Offset with margin
------------------
The breakdown of the offset by device group (doc/offset_breakdown.rst) put three quarters of the variance in the
Z mirrors (M3b/M5) and a fifth in the latch. The aim was a sigma of at most 2.6 uA over the 200 samples of
``make offset-long``, whose one-sided 95 % bound then lies below 3 uA. Three attempts:

1. Z mirrors at 10u/1.2u from 8u/1u (the same inversion level, 1.5 times the area) and the cross-coupled pairs at
   twice their size, with the shipped tap at L = 0.5u: 2.09 uA over the 30 samples of the CI row. The read then
   took 2.69 ns at ss_cold, against the 2.5 ns of the stretch row.
2. The same with the delay chain's stages at L = 0.38u, for the stretch row (above): 2.52 uA over the 30 samples,
   2.62 uA over 200 (doc/offset_long.rst), whose one-sided 95 % bound is 2.86 uA. Kept: 0.02 uA over the aim, with
   the bound below 3 uA.
3. Z mirrors at 12u/1.4u on top of attempt 2: 2.92 uA over the 30 samples, read 2.47 ns. The larger mirror settles
   more slowly, and at the earlier sense enable that costs more than its matching gains. Not kept.

The cross-coupled pairs at three times their old size (6u and 3u) on top of attempt 2 took the read to 2.54 ns
(their gates load A and B), so that was not taken further.

Excursion bench stopped on the redrawn core
-------------------------------------------
On the redrawn core the excursion bench stopped in the first of its 10 samples at ff_hot (timestep too small at
1.15 ns, node vdd, just after the column-select edge), with its largest step at 0.1 ns. At 20 ps every sample runs:
mean + 3 sigma 56.1 mV (37.6 to 56.1 mV in the runs' range), 1.7 core-minutes for the 10 samples.


The simulated sequencer was not the routed one
-----------------------------------------------
The column benches simulated the project's own synthesis of the sequencer, while the stock flow's routed netlist
held 26 more cells: nine hold-fix delay cells on the request inputs, clock-tree buffers and a fanout buffer in the
path from the clock to the wordlines. Fix: ``make sequencer`` now runs the stock flow (flow/flow.py --route-only)
and writes its routed netlist as Verilog (the logic bench's gate view) and as SPICE (every column bench's), and the
flow bench compares its own routed netlist with the simulated one cell for cell (a planted fault that drops the
hold cells is caught). The routed netlist wrote the subcircuit's pins in the router's order and left the clock-tree
load cells' outputs open; the netlister now takes the pin order from the RTL and a pin's direction from the
Liberty file, so that only an output may be left open. With the routed sequencer the read at ss_cold runs from the
clock rise to DOUT in 5.42 ns instead of 5.16 ns; the access from the wordline is unchanged (2.46 ns).

The SDC's return delays from no run
-----------------------------------
The SDC's wl_far and sense_done delays were typed in (wl_far's rise 2.90 ns, its fall 7.00 ns, DONE's rise
5.46 ns at the latest); on the routed sequencer the read bench measured 3.15, 7.62 and 5.89 ns at ss_cold. Fix:
the read bench prints those times and the budgets after the sequencer's outputs, flow/analog_timing.py writes the
SDC's generated part from them, a test checks the committed SDC against its generator, and a project row
(``sdc_returns``) checks at every corner that the SDC covers the times measured.

Output budgets against the timer's worst input
----------------------------------------------
With the output budgets in place the flow's slow corner failed by 0.45 ns on the wordlines and 0.35 ns on pre_n:
the timer took the wordlines' and precharge's fall through the column-ready chain after wl_far's fall, although by
then access has already brought wordline_go and precharge_release down (an AND gate follows its first falling
input; the timer takes its last). Both paths are declared false with that reason; the slack is then the request
latches' borrowing (0.000 ns, borrow margin 2.73 ns) and 0.33 ns on the column selects.

A generated clock for late hung the timer
-----------------------------------------
late's latch is opened by the cut flop's output. A generated clock on that output (or on the latch's gate) left
the floorplan's check_setup searching for 17 minutes before it was stopped; the interlock loops behind the flop
are the likely cause. The latch's gate to late is held by a max delay instead, and every step of flow/flow.py now
has a time-out, so that a hung step fails instead of stalling the run.

Restore measured against the wrong level
----------------------------------------
The first restore measurement waited for both bitlines to come within 10 mV of VCLAMP; precharge holds them 5 to
20 mV above it, so the read bench stopped on "not restored". Restored now means equal within 10 mV and within
60 mV of VCLAMP, the distance that the specification lets a read move the selected bitline.

The model took its margin at SAE
--------------------------------
Near the sensing edge (ss_cold, tap 00, a test current of 0.83 of the cell current against it) the model's decision
came 13.8 % (reading 0) and 18.1 % (reading 1) later than the transistors' (model edge bench, 2026-12-25). The
latch's static fit was not the cause: with steady currents its decision times matched within 1 ps. The latch goes
on integrating the conveyed current, which is still rising after SAE, while the model took the margin at SAE.
Fix: the model weighs the current after SAE by exp(-t / tau_latch) / tau_latch, a regenerative latch's response,
with no new parameter; the error is now 7.6 % (CI run of 05c069b), the model's decision a little early.

The cut read's SAE fell too early in the model
----------------------------------------------
The model's RTL sequencer drops sae_go at the clock rise that cuts a read, and the model brought SAE down after the
chain alone (t_sae_fall, 0.29 ns at ss_cold). In the circuit the cut passes the cut flop, the read extension, the
access and sense gates and sae_go's driver first, and SAE falls 1.53 ns after the rise, so a read deciding 0.71 ns
after the rise reached DOUT on transistors while the model gave x (``cut_dout`` 1). Fix: a new parameter, t_cut
(the rise to sae_go's fall, from a block run of the routed sequencer with DONE held low; 1.24 ns at ss_cold). The
datasheet had also said that DOUT keeps its value in a cut cycle; it now says that DOUT is not defined there.

A planted fault the flow could not build
----------------------------------------
With the routed sequencer, ``make sequencer`` runs the stock flow, and the planted fault that leaves wl_far out of
the precharge hold (an OR3 in place of the OR4) stopped it: the SDC's loop cut names the OR4's pin D. signoff counts
a fault whose build fails as not caught (CI run of 05c069b). The patch now ties the OR4's wl_far input low, the same
slip, and the logic bench reports precharge and the columns coming back before wl_far.

CI's time with the routed sequencer
-----------------------------------
With the routed sequencer in every whole-column bench, CI took 197.5 core-minutes (CI run of d95dd6a) against the
150 it may take; the read bench at tt ran 136 s against 94 s on the synthesised netlist (2952 against 2233 time
points, 13 % more devices). Trials of that bench: without the two clock-load cells, 135 s; with buffers in place of
the nine hold-fix delay cells, 134 s; with the six clock-tree and five fanout buffers shorted, 102 s and 2268 time
points. The buffered clock and fanout stagger each edge into several, and each costs the whole column time steps.
Not fixed yet (signoff/pending, ci_time): a flatter clock tree and fewer fanout splits in the flow are the next
attempt.

rx over its limit with slow transistors hot
-------------------------------------------
The five corners put slow transistors only at -40 C. At ss, 1.08 V and 125 C (the ss_cold corner at 125 C) the rx
bench gave 423 ohm against 400, on the schematic and on the extracted pair alike; the project row
``conveyor_rx_temperature`` (every corner at -40 and 125 C) now covers it. Cause: rx = (1 - k) / gms2, and M2,
in moderate to weak inversion, has gm2 of about I2 / (n kT/q); there J, and with it I2 = J - Icell (49.8 uA), is
least, kT/q is 71 % above its value at -40 C, and M2's gm/I was 17.4 /V against 25.4 /V cold. The inner gain k,
the other lever, was held by its own row at ff_hot (0.666 against 0.7), where M4's drain sits at 0.64 V against
0.39 V at ss 1.08 V and M4's DIBL at 0.5u raised the mirror ratio N by 8 %. Attempts (``signoff sim`` on the
schematic, rx at ss 125 C / inner gain at ff_hot):

1. M2 wider alone (160 um, M2r with it): 362 ohm, but inner gain 0.722. Not kept.
2. M2 and M1 wider together (up to 200 and 90 um) and M3a/M4 at L = 2u: 363 ohm at 0.644, but a write's
   aftermath on the read bench at ss_cold left the bitlines unrestored at the next clock rise: while a write holds
   DL low, M2 carries nothing and the X mirror's diode DA sinks; it recovers through the inner loop, slower as k and
   the mirror's capacitance grow, so the written line stayed more than 10 mV from its twin (the bound of a
   restored pair; peaks of 12.9 and 13.3 mV in two trials with the mirror at 1u and 1.5u). The circuit before the
   change already came within 0.3 mV of that bound. Not kept.
3. Kept: M3a/M4 at L = 1.5u (N no longer follows M4's drain), the standing sink at 0.25 J instead of 0.3 J
   (the Y replica's follower current with it), M2 at 144 um and M1 at 72 um (the replica at half of M2 and at
   M1), and the precharge's equalizer at 3u instead of 1u, which evens the pair after a write. Schematic: rx 364
   ohm at ss 125 C, inner gain 0.674 at ff_hot; paired against the old circuit on the same seeds (schematic), the
   sense core's offset rose from 2.26 to 2.38 uA (30 samples) and the excursion under mismatch from 54.5 to 54.6 mV
   (10 samples at ff_hot). Longer mirror devices (2u) or wider M1 and M2 lowered rx further but raised the offset
   and slowed the recovery.

The logic bench's reset in an access phase no longer fitted
------------------------------------------------------------
With the corner files of the resized conveyor (the wider equalizer loads pre_n, and WL, which waits for precharge
off, rises 18 ps later at ss_cold) the sequencer's bench stopped at ss_cold: it put its reset in an access phase a
fixed 0.2 ns after the model's write flip, and the wordline's fall after that reset no longer settled before the phase
check 0.5 ns ahead of the clock's fall (4.520 against 4.5 ns; 4.495 before). Two phase checks after that reset then
failed as well (CI run of 183fb1f). Fix: the reset comes 0.2 ns after the flip or halfway between the flip and the
latest reset whose wordline fall settles by the phase check, whichever is earlier, and never nearer the flip than
0.05 ns; the bench still fails where no such time exists. The checks themselves are unchanged.
