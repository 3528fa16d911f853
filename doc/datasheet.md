# fieldreadpath datasheet

fieldreadpath is the read and write path of one IO of an embedded SRAM on IHP SG13G2: four columns of 16 six-transistor
cells behind a 4:1 mux, read in current mode. During a read the selected bitline pair is held at a clamp level
(VCLAMP) by the X node of a class A current conveyor (CCII+) on each data line, after the regulated current cell of
"Class A CMOS Current Conveyors". Each conveyor passes its line's cell current to its Z output, and a cross-coupled
current latch, started by SAE through a tapped delay chain, compares the two Z currents and holds the result on DOUT.
A sequencer of kit cells, placed and routed by the kit's stock flow, orders precharge, column select, wordline, write
drivers and sense start from the clock and the request, and holds requests off until the conveyors' bias has woken after reset.

The supply is 1.08 to 1.32 V and the temperature -40 to 125 C. Nothing is trimmed.

## Block diagram

```
 CLK, request ─► sequencer ─► WL[15:0] ─► sg13g2_buf_8 ─► row loads ─┐
                  │ pre_n  │ csel, csel_n  │ conv_en  │ wd, wdb  │ sae_go     wl_far ◄──┘ (far-end OR)
                  ▼        ▼               │          │          ▼
 VCLAMP ─► precharge x4 ─ BL/BLB[3:0] ─► 4:1 mux ─ DL/DLB ─┬─► write driver
           16 cells a column                               └─► conveyor pair (2 x CCII+ and their bias)
                                                                  │ Z, ZB
                                   delay chain (TAP[1:0]) ─ SAE ─► current latch ─► DOUT, DONE
```

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | clock, 100 MHz at most, 50 % duty; high is the access phase, low the precharge phase |
| RST_N | in | reset, active low; switches the conveyors off and clears the sequencer's state. Asserted at any time; released at least 1.0 ns after a clock rise and at least 1.0 ns before the next (the SDC releases it 1.0 ns after a clock fall). The model reports a release outside that window and holds DOUT, READY and LATE unknown until the next reset |
| EN | in | access request for the next clock rise, set up while the clock is low. EN, WE, ROW, COL and DIN: set up at least 3.0 ns before the clock rise and held at least 0.3 ns after it (the SDC's input delays on a 10 ns clock); the model reports a request taken outside that window and passes it to the sequencer as unknown for that access. EN unknown while READY is high and the request latches are open (clock low, precharge on) leaves the wordlines, precharge, DOUT and LATE unknown until reset, in the gates and in the model, which reports it |
| WE | in | 1: write, 0: read |
| ROW[3:0] | in | row address |
| COL[1:0] | in | column address |
| DIN | in | write data; unknown write data writes an unknown bit (in the model) |
| TAP[1:0] | in | delay-chain tap, static: 00, 01, 10, 11 give 2, 4, 6, 8 stages; ship 01. The model stops with an error when a read starts with TAP unknown or floating |
| VCLAMP | in | bitline clamp level, VDD - 0.28 V, supplied by the chip (the benches drive it through 20 ohm, decoupled by a 20 x 20 um MIM capacitor) |
| DOUT | out | read data, held until the next read |
| READY | out | high once the bias has woken: requests are taken from the next clock rise |
| LATE | out | a read was cut at the next clock rise (its DOUT is not defined, see Operation); high until the next completed read or reset |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.20 | 1.32 | V |
| temperature | -40 | 27 | 125 | C |
| VCLAMP | | VDD - 0.28 | | V |
| clock frequency | | | 100 | MHz |
| DOUT load | | an IO register's sg13g2_buf_4 and 5 fF of wire | | |

The corners of every figure below are tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 125 C), sf_hot
(1.08 V, 125 C) and fs_cold (1.32 V, -40 C), with the kit's matching resistor, capacitor and device corners.

## Operation

Requests are latched while the clock is low and precharge is on. At the clock rise an access releases precharge,
parks the three unselected columns, and raises the wordline once they are off. A read starts SAE when the far end
of the wordline has risen (wl_far); a write pulls one data line low instead. The access ends at the clock fall, or,
for a read that has not yet decided, when the latch reports DONE; the wordline falls first, and precharge and the
column gates come back only after wl_far and both data lines are low.

![read and write](datasheet/read_timing.png)

The figure shows a write of 0, a read of 0, a write of 1 and a read of 1 on row 9 at tt, from the read bench's own
waveforms (whole column on transistors, the sense core extracted). The selected bitline moves a few tens of
millivolts from VCLAMP during a read, and DOUT changes once for each read.

After reset the sequencer raises conv_en at the second clock rise, and READY at the clock fall after seven more
rises. Requests before READY are ignored. The first access taken is the one requested for the tenth clock rise after
reset is released (100 ns at 100 MHz).

A read that has not decided by the next clock rise is cut there: the request of the cycle that the rise starts is
dropped and LATE is raised. The cut reaches SAE through the sequencer's cut flop, its read extension, the access and
sense gates, sae_go's driver and then the delay chain: sae_go falls t_cut after the cut rise (1.24 ns at ss_cold,
from the sequencer's own block run, Column model) and SAE t_sae_fall (0.29 ns) later, 1.53 ns after the cut rise on
the whole column. So the latch may still decide after the cut rise, and DOUT in that cycle is not defined: it keeps
the previous value when SAE falls before the latch decides, takes the new value when the latch decides early enough
for DOUT to change before SAE falls, and in between it may do either. Treat DOUT as unknown after a cycle that
raised LATE. The model follows the same rule with t_cut: DOUT unchanged for a read cut before its sense start
(sae_go) or not decided by SAE's fall, the new value where the decision reaches DOUT before SAE falls, and unknown
where SAE falls between the two. The model edge bench cuts a read of 1 after a read of 0 at four times after its
clock rise (benches/model_edge.py with benches/cut.py; the whole column on transistors with the extracted sense core
and the routed sequencer netlist, and the model with parameters from the same corner's block runs; the sign-off run of commit 82c8fe8):

| cut after the read's rise | SAE, from the cut rise | latch decision | DOUT's change | transistors' DOUT | model's DOUT |
|---|---|---|---|---|---|
| 3.0 ns | none | none | none | keeps 0 | keeps 0 |
| 3.4 ns | +0.91 to +1.53 ns | +1.43 ns | none | keeps 0 (a race: SAE fell between decision and DOUT) | unknown |
| 3.8 ns | +0.50 to +1.54 ns | +1.02 ns | +1.62 ns | 1 (a race: DOUT changed after SAE fell) | unknown |
| 4.1 ns | +0.20 to +1.53 ns | +0.72 ns | +1.32 ns | 1 | 1 |

The model is never cleaner than the transistors and agrees with them in all four cases (project row cut_dout: 0,
met). With the shipped tap no read is cut at any corner (LATE stays low in the read bench).

## Electrical characteristics

Every figure is the least, typical (tt) and greatest over the five corners, from the run named under Sources.
"Extracted" means that the bench simulates the drawn sense core (conveyor pair and latch) from its extracted
netlist; the rest of the column is schematic with estimated wire loads. "Schematic" means that the bench uses
schematics only.

| parameter | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|
| read access, WL 50 % to DOUT 50 %, tap 01, at the five corners | 1.19 (fs_cold) | 1.55 | 2.46 (ss_cold) | at most 3.5 (stretch 2.5) | ns | read bench, extracted |
| CLK to DOUT, tap 01, at the five corners | 2.62 (ff_hot) | 3.41 | 5.43 (ss_cold) | | ns | read bench, extracted |
| selected bitline's largest distance from VCLAMP during a read of the cell just written | 20.8 (tt) | 20.8 | 32.7 (sf_hot) | at most 60 | mV | read bench, extracted |
| the same, mean + 3 sigma of 10 mismatch samples at ff_hot | | | 56.3 | at most 60 | mV | excursion bench, extracted |
| input-referred offset of the sense path, sigma of 30 samples at ss_cold | | | 2.41 | at most 3 | uA | offset bench, extracted |
| the same, 200 samples at ss_cold | | | 2.65 | | uA | offset bench, extracted (doc/offset_long.rst) |
| sigma of the offset over the cell's read current, ss_cold | | | 0.085 | at most 0.167 | | offset bench, extracted |
| cell read current at the clamp level | 28.5 (ss_cold) | 51.7 | 77.9 (fs_cold) | | uA | model bench's cell block, schematic |
| conveyor bias J over the cell's read current | 2.89 (sf_hot) | 2.91 | 2.99 (ff_hot) | at least 1 | | bias bench, schematic |
| the same, 30 mismatch samples at ff_hot | 2.66 | | 3.26 | at least 1 | | bias bench, schematic |
| conveyor X input resistance at the read bias | 124 (fs_cold) | 184 | 322 (sf_hot) | 0 to 400 | ohm | rx bench, extracted conveyor pair |
| the same, each corner's process and supply at -40 and 125 C | 116 (ff_hot, -40 C) | 161 (-40 C), 214 (125 C) | 364 (ss_cold at 125 C) | 0 to 400 | ohm | rx bench, extracted conveyor pair |
| conveyor loop phase margin, data line alone and with a bitline | 78.0 (ss_cold) | 94.3 | 108.0 (ff_hot) | at least 45 | deg | loop bench, schematic |
| conveyor inner loop gain | 0.580 (ss_cold) | 0.615 | 0.674 (ff_hot) | at most 0.7 | | loop bench, schematic |
| bias error 100 ns after enable | 0.36 (sf_hot) | 0.59 | 1.15 (ff_hot) | at most 2 | % | startup bench, schematic |
| read power, back-to-back reads at 100 MHz of two rows in two columns, DOUT changing on every second read, all supplies and VCLAMP | | 1.67 | | at most 1.7 | mW | power bench, tt, extracted |
| wake-up, conv_en to READY | | 7 | | | clock cycles | sequencer (RTL and gates) |
| bits read wrong: written pattern, both values, first read after reset | 0 | 0 | 0 | 0 | | column and read benches, extracted, every corner |
| bits read wrong, 10 mismatch samples at ss_cold | | | 0 | 0 | | read bench, extracted |
| model access time against the transistors | 0.05 (tt) | 0.05 | 0.27 (sf_hot) | at most 10 | % | model bench, extracted |
| model's SAE-to-decision time near the sensing edge against the transistors', ss_cold, tap 00 | | | 7.8 | at most 10 | % | model edge bench, extracted |
| sense core's offset with no mismatch, with its drawn supply wiring, ss_cold | | | -0.12 | -0.3 to 0.3 | uA | supply bench, extracted |
| largest drop of VDD, VSS wiring in the sense core | 1.55, 0.97 (ss_cold) | | 4.34, 2.59 (ff_hot) | at most 6 | mV | supply bench, extracted |

With DOUT changing on every read, read power at tt exceeds 1.7 mW. The maxima of read access and CLK to DOUT are
those of the five corners; at ss, 1.08 V, 125 C both are longer ("Read access against tap and corner").

At ff_hot the excursion bench's reads, which follow no write, move the bitline further than the table's read of the
cell just written (31.1 mV there): 45.0 mV with no mismatch on its first read, from the power-up state, and 41.7 mV
on its next, which follows a read of another row (`signoff sim signoff/fieldreadpath.toml excursion --corner ff_hot
--samples 0` on commit 33f7143, extracted); at the other four corners they move it at most 31.4 mV (fs_cold). The
table's mismatch row is taken on these two reads.

The sense core alone (the drawn conveyor pair and latch, signoff/sense_core.toml) has an offset sigma of 2.50 uA
over 30 samples at ss_cold. The bias settles within 2 % of its final value 22.5 to 41.1 ns after enable, fs_cold to
ss_cold (one conveyor on the bias, its X held by a source; with both conveyors and their data lines as in the column
it settles later, still inside the count), which the seven-cycle wake-up covers at 100 MHz.

The sense core is drawn with its matched devices in common centroid (the J sources of both conveyors with the
bias reference in one group, the conveyors' ratioed pairs, the latch's cross-coupled pairs in A B B A | B A A B)
and with as many fingers pointing each way; the layout script checks both on every build. The extraction that the
benches simulate is capacitance only. The supplies are judged by the resistance of the drawn wiring, which the
layout script computes at the kit's worst-case sheet and via resistance and the supply bench applies to the
extracted netlist (the last two rows above).

## Read access against tap and corner

Access grows with the delay-chain tap, because SAE comes later, and the offset that a read tolerates grows with it,
because the conveyed current has settled further. The shipped tap, 01, meets the 3.5 ns access and the 2.5 ns
stretch at the five corners with the offset margin below. ss_cold is the slowest of the five corners but not of the
operating range: at ss, 1.08 V, 125 C reads are slower, and the 2.5 ns stretch fails there (the 3.5 ns limit holds).
Every tap meets 3.5 ns at the five corners. Figures from the column model with each corner's parameters
(`make model-sweep`, doc/model_sweep.rst); the crosses are the read bench on transistors at tap 01.

| corner | tap 00 | tap 01 | tap 10 | tap 11 | tap 01 on transistors |
|---|---|---|---|---|---|
| tt | 1.34 / 3.19 | 1.55 / 3.40 | 1.78 / 3.63 | 1.90 / 3.76 | 1.55 / 3.41 |
| ss_cold | 2.20 / 5.15 | 2.46 / 5.41 | 2.73 / 5.68 | 2.88 / 5.83 | 2.46 / 5.43 |
| ff_hot | 1.05 / 2.42 | 1.25 / 2.61 | 1.45 / 2.81 | 1.58 / 2.94 | 1.25 / 2.62 |
| sf_hot | 1.84 / 4.17 | 2.12 / 4.45 | 2.40 / 4.73 | 2.58 / 4.91 | 2.11 / 4.47 |
| fs_cold | 1.03 / 2.51 | 1.19 / 2.67 | 1.36 / 2.84 | 1.45 / 2.93 | 1.19 / 2.68 |

Each entry is access (WL to DOUT) / CLK to DOUT in ns.

![access against tap](datasheet/access_taps.png)

## Offset

The latch compares two currents, so its offset is a current, referred to the bitline. Over 200 mismatch samples at
ss_cold (doc/offset_long.rst) the sigma is 2.65 uA, the mean -0.29 uA and the largest offset 8.6 uA, against a read
current of 28.4 uA at that corner. The one-sided 95 % upper bound of the sigma over those samples is 2.89 uA,
below the specification's 3 uA. The Z mirrors set most of the offset (doc/offset_breakdown.rst).

The column model shows how much offset a read can take. An offset of either sign was added at the latch
(`+offset_ua=`) and the read bench's sequence run at each corner. With tap 01 the reads hold up to 26 uA at
ss_cold, 24 uA at sf_hot, 44 uA at tt, 54 uA at ff_hot and at least 60 uA at fs_cold, against a six-sigma offset of
15.9 uA. These are figures of the model, whose latch is fitted on three margins and compared with transistors near the
sensing edge at ss_cold and tap 00 only ("Column model"); the offset benches are the transistors' figures.

![offset histogram](datasheet/offset_histogram.png)

![read failures against offset](datasheet/offset_failures.png)

## Read-time budget

Each read bench splits its slowest read at WL's 50 % rise, SAE's 50 % rise and the latch's decision (|A - B| = VDD/2),
with tap 01.

| corner | CLK to WL | WL to SAE | SAE to decision | decision to DOUT | access (WL to DOUT) | CLK to DOUT |
|---|---|---|---|---|---|---|
| tt | 1.86 | 0.95 | 0.29 | 0.31 | 1.55 | 3.41 |
| ss_cold | 2.97 | 1.36 | 0.50 | 0.60 | 2.46 | 5.43 |
| ff_hot | 1.37 | 0.79 | 0.25 | 0.20 | 1.25 | 2.62 |
| sf_hot | 2.35 | 1.26 | 0.47 | 0.38 | 2.11 | 4.47 |
| fs_cold | 1.49 | 0.73 | 0.20 | 0.25 | 1.19 | 2.68 |

All times in ns. At ss_cold the read outlasts the clock's high phase and ends on DONE; the sequencer holds the
wordline until then.

![budget](datasheet/read_budget.png)

## Sequencer timing

The sequencer delivered is the stock flow's routed netlist (`make sequencer`, flow/flow.py): 140 kit cells, among
them nine hold-fix delay cells on the request inputs and the clock-tree and fanout buffers. Every bench simulates
that netlist, as SPICE in the column benches and as Verilog in the logic bench, and the flow bench compares its own
routed netlist with the simulated one instance for instance (0 differences). Its wires' parasitics are not in the
SPICE netlist. CLK to WL and CLK to DOUT above are those of this netlist.

The flow times the sequencer at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5 % derate.
The request latches borrow time, so the setup slack is 0.000 ns at both; they could take a request 2.73 ns later
(slow) or 2.85 ns later (fast) than the 3.0 ns setup of the pin table before their borrowing ends (row
flow_borrow_margin). The next worst setup slack is 0.62 ns, on the cut flop's input; the column selects leave 0.72 ns
against the bitlines' restore.
The hold slack is 0.290 ns (slow) and 0.125 ns (fast).

The SDC takes the column's returns and the budgets of the analog blocks after the sequencer's outputs from the read
bench at the five corners (flow/analog_timing.py writes them; a test checks the committed SDC against it, and row
sdc_returns checks at every corner that the SDC covers the times the read bench measures):

| after the clock rise | max (ss_cold) | min (ff_hot) | unit |
|---|---|---|---|
| wl_far rise | 3.17 | 1.44 | ns |
| wl_far fall | 7.64 | 5.72 | ns |
| sense_done (DONE) rise | 5.90 | 2.84 | ns |
| sense_done fall | 7.95 | 5.82 | ns |

| output budget before the next clock rise | time | unit |
|---|---|---|
| wordline request rise to DONE (the read) | 3.08 | ns |
| wordline request fall to wl_far's fall | 0.66 | ns |
| sae_go rise to DONE | 2.41 | ns |
| pre_n fall (precharge on), csel, csel_n: the bitlines restored | 0.81 | ns |

All from the sign-off run of commit 82c8fe8. Paths that the timer sees but the logic cannot take are declared false with
their reasons in flow/constraint.sdc (a request through the access gate while the clock is low, and the fall of
precharge and of the wordlines after that of an AND gate's first input), and late is held to half a cycle from its
latch's gate.

## Column model

rtl/column_model.sv models the read path for chip simulations. Module `column_model` has the readpath's pins and
holds the sequencer's RTL, so its logic is the real one. Module `column_analog` stands for the analog column and
computes each read from the block equations:

- WL rises t_clk_wl after the clock rise and falls t_wl_fall_clock after the clock fall, or t_wl_fall_done after
  DONE; wl_far follows WL after t_wl_far.
- SAE rises t_sense + t_tap[TAP] after wl_far. It falls t_sae_fall after sae_go's fall, which comes at DONE, or
  t_cut after the clock rise that cuts a read (the cut flop, the read extension, the access and sense gates and
  sae_go's driver); a sae_go pulse that has ended at the chain before t_tap gives no SAE.
- The current conveyed to the latch is i_cell (1 - exp(-(t - t_WL - t_conveyor) / tau_conveyor)) after WL's rise.
- At SAE the margin is that current less the offset against the value read (offset_ua from the block runs plus
  the model's own mismatch_offset_ua, set by `+offset_ua=`). A margin that is not positive gives DOUT = x
  (t_latch + t_decide_dout0 after SAE, if SAE is still high at t_latch) and no DONE, so the sequencer cuts the read
  and raises LATE.
- Otherwise the latch decides after t_latch + tau_latch ln(i_cell / margin), and DOUT follows after t_decide_dout0
  or t_decide_dout1.
- A read cut at the next clock rise: its SAE falls t_cut + t_sae_fall after the cut rise. DOUT takes the read's value
  if the decision reaches it (t_decide_dout after the decision) before SAE falls, is x if the latch decided before
  SAE's fall but DOUT had not changed by then, and keeps its value if the latch had not decided, or if the read's
  sense had not started (Operation). DONE comes only while SAE is high.
- Unknown write data writes an unknown bit; an unknown or floating TAP at a sense start stops the simulation with an
  error; a request or reset release outside its window, and EN unknown while the request latches are open, are
  reported as `column_model: ERROR` lines and make the outputs unknown (Pins).

The parameters of each corner come from the model bench (benches/model.py), which runs the blocks at that corner
on transistors: a cell's current at the clamp level, the delay chain at each tap, the sense path with a cell read
and with test currents at three margins (for the conveyor's settling and the latch's decision), the sequencer with
its wordline drivers and row loads in place, and the sequencer alone with its output loads and DONE held low, whose
read the next clock rise cuts (t_cut, from that rise to sae_go's fall; about 40 core-seconds, most of them in the
wake-up). It writes `column_params.txt` in its run folder. The five corners' files are committed as
rtl/params/column_params_CORNER.txt, written by scripts/gen_column_params.py
from a named sign-off run; `make column-params RUN=FOLDER NAME="the run's name"` writes them again from another
run, with the table below. The sequencer's logic bench runs with the tt and ss_cold files.

The sequencer's RTL instantiates kit cells, so the model compiles with the kit's cell models (Icarus prints a
"sorry" for each of the kit's conditional timing paths, which carry no delay); load a corner with
`+column_params=FILE` when running:

```
iverilog -g2012 -o column.vvp YOUR_TB.sv rtl/column_model.sv rtl/sequencer.sv \
    $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
    $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
vvp -n column.vvp +column_params=rtl/params/column_params_ss_cold.txt
```

<!-- column parameters: written by scripts/gen_column_params.py -->
Parameters of each corner as committed in rtl/params/ (from the sign-off run of commit 82c8fe8):

| parameter | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| i_cell_ua | 51.6576 | 28.4595 | 69.9944 | 30.6629 | 77.8477 |
| offset_ua | -0.201734 | -0.109424 | -0.253747 | -0.10755 | -0.311148 |
| t_clk_wl_ns | 1.85125 | 2.95099 | 1.36179 | 2.32932 | 1.48277 |
| t_conveyor_ns | 0.187132 | 0.237916 | 0.179851 | 0.291319 | 0.131798 |
| t_cut_ns | 0.775624 | 1.23992 | 0.562447 | 0.964419 | 0.628948 |
| t_decide_done_ns | 0.553504 | 0.964615 | 0.397058 | 0.727281 | 0.436461 |
| t_decide_dout0_ns | 0.300919 | 0.570276 | 0.2147 | 0.395947 | 0.246003 |
| t_decide_dout1_ns | 0.316581 | 0.600212 | 0.212185 | 0.401141 | 0.259559 |
| t_done_fall_ns | 0.47095 | 0.785832 | 0.311841 | 0.551476 | 0.390332 |
| t_latch_ns | 0.289681 | 0.506226 | 0.242614 | 0.443703 | 0.201735 |
| t_sae_fall_ns | 0.193287 | 0.291239 | 0.139578 | 0.222846 | 0.164011 |
| t_sense_ns | 0.213854 | 0.352534 | 0.157278 | 0.280514 | 0.167113 |
| t_tap0_ns | 0.385899 | 0.543088 | 0.325601 | 0.516948 | 0.296373 |
| t_tap1_ns | 0.611069 | 0.815759 | 0.538194 | 0.823453 | 0.463731 |
| t_tap2_ns | 0.843543 | 1.09541 | 0.742466 | 1.11573 | 0.641502 |
| t_tap3_ns | 0.971289 | 1.24726 | 0.877582 | 1.3066 | 0.732788 |
| t_wl_fall_clock_ns | 0.678442 | 1.0737 | 0.493324 | 0.835236 | 0.551829 |
| t_wl_fall_done_ns | 0.733444 | 1.2153 | 0.496882 | 0.899287 | 0.57829 |
| t_wl_far_ns | 0.10618 | 0.167979 | 0.077536 | 0.132751 | 0.0858014 |
| t_write_ns | 0.0820026 | 0.127717 | 0.0684801 | 0.139139 | 0.0624951 |
| tau_conveyor_ns | 0.401409 | 0.469321 | 0.435015 | 0.687171 | 0.267216 |
| tau_latch_ns | 0.108784 | 0.227278 | 0.0842601 | 0.154855 | 0.0769817 |
<!-- end of column parameters -->

The model bench compares the model with the whole column on transistors at each corner, on the read bench's
sequence (a write and a read of each value on row 9):

| corner | cell current, uA | tau_conveyor, ns | t_latch, ns | tau_latch, ns | model access, ns | transistors, ns | error |
|---|---|---|---|---|---|---|---|
| tt | 51.7 | 0.40 | 0.29 | 0.109 | 1.552 | 1.551 | 0.05 % |
| ss_cold | 28.5 | 0.47 | 0.51 | 0.227 | 2.458 | 2.461 | 0.14 % |
| ff_hot | 70.0 | 0.44 | 0.24 | 0.084 | 1.251 | 1.249 | 0.17 % |
| sf_hot | 30.7 | 0.69 | 0.44 | 0.155 | 2.118 | 2.112 | 0.27 % |
| fs_cold | 77.8 | 0.27 | 0.20 | 0.077 | 1.186 | 1.188 | 0.14 % |

That sequence reads at full margin, where the access is a sum of fixed segments, so it does not test the model's
analog parameters (design review E6). The model edge bench (benches/model_edge.py, ss_cold only; it also runs the
cut reads of "Operation") does: with the same
block runs' parameters it reads row 9 of both values on transistors at tap 00, SAE when a whole read raises it, and a
test current against the cell's at 0.6, 0.95 and 1.25 of the share of the settled current conveyed at SAE (0.837,
so 0.50, 0.80 and 1.05 of i_cell), and the model on the same cases with that current as its offset. The latch
goes on integrating the conveyed current after SAE, which is still rising at tap 00, so the model weighs the current
after SAE by exp(-t / tau_latch) / tau_latch (a regenerative latch's response; no parameter is added). In the sign-off
run of commit 82c8fe8 the model's DOUT is the transistors' in all six cases (right at 0.50 and 0.80, unknown where the
transistors read wrong at 1.05; row model_edge_dout: 0), and its SAE-to-decision time is within 5.1 % at 0.50 and
7.8 % at 0.80 of i_cell, faster than the transistors' (row model_edge_decision, at most 10 %: 7.80 %). In runs
beside the bench on the conveyor before its resizing for rx (2026-12-25, not in CI) the transistors read right up to about 0.89 of i_cell at tap 00 and the
model, with its integration, up to about 0.91: within about 0.02 of i_cell of the edge the model can read right where
the transistors read wrong, which no row covers. A model with the cell current halved or tau_conveyor doubled misses
both rows (tests/test_model_edge.py).

Figures of the model alone, never compared with transistors: the access at taps 00, 10 and 11 ("Read access against
tap and corner"; tap 01 is the read bench's), and the offset a read can take with its curves ("Offset"). The model edge
bench checks the model's reads near the edge at ss_cold and tap 00 only.

The model is built for timing. It has no noise, leakage or read disturb, and it takes the write's flip time from
one write of a 1. The bias's wake-up is not modelled: the sequencer's READY covers it.

## Layout

![sense core layout](sense_core_layout.png)

The conveyor pair (both conveyors and their bias) is drawn in 7387 um2 and the latch in 943 um2, from the kit's
PCells by layout/sense_core.py, each as a row of NMOS under a row of PMOS around one wiring channel. The J sources
of both conveyors and the bias reference form one interdigitated group at the pair's centre; M2a/M2b, M3a/M4 and
M3b/M5 are common-centroid groups from equal finger pairs with dummies in each conveyor; conveyor B is conveyor A's
mirror image. The latch's cross-coupled NMOS and PMOS pairs are one-finger devices in A B B A | B A A B, and its B
half is the A half's mirror image with every net exchanged for its twin. The supplies run on 2.2 um Metal2 rails
fed from the cells' centres, the J group on a rail of its own. DRC with the kit's KLayout deck gives 0 errors, LVS
matches, and the project's own rules (LU.b and wide-metal spacing) give 0 violations. The rest of the column is
schematic with estimated wire loads.

## Sources

- Electrical characteristics, budget, read timing diagram, model agreement, the model edge bench, the cut reads, the
  sequencer's timing and the transistor access times: the sign-off run of commit 82c8fe8 (`signoff run
  signoff/fieldreadpath.toml -j 6`, 2026-12-26), which met every row but sdc_returns, judged there against the SDC of
  the circuit before; the SDC generated from that run (flow/constraint.sdc) covers it, on the run's saved waveforms,
  by 0.0016 ns at least (ff_hot). The figures come from its spec folder; the CI run of commit 3425a96 (`.ci/run` on
  a clean clone, SIGNOFF PASS on both configurations) gave the same figures, sdc_returns included. The curves were drawn from that folder by
  `make datasheet-plots` (scripts/datasheet_plots.py). The sense core alone (its offset of 2.50 uA, and the offset
  and drops with its supply wiring): `signoff run signoff/sense_core.toml` on the same commit, SIGNOFF PASS.
- Access against tap and the offset sweep: the column model with the parameter files that the model bench wrote in
  that run (`make model-sweep`, scripts/model_sweep.py); model figures, not simulations of transistors.
- Offset histogram: `make offset-long`, 200 samples at ss_cold on the extracted sense core (doc/offset_long.rst).
- Layout: `make layout` (layout/sense_core.py).
- Column model parameters (the table in "Column model" and rtl/params/): the model bench's files of the sign-off run
  of commit 82c8fe8, written by `make column-params` (scripts/gen_column_params.py).
