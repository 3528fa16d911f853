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
and the routed sequencer netlist, and the model with parameters from the same corner's block runs; the CI run of commit 05c069b):

| cut after the read's rise | SAE, from the cut rise | latch decision | DOUT's change | transistors' DOUT | model's DOUT |
|---|---|---|---|---|---|
| 3.0 ns | +1.28 to +1.38 ns | none | none | keeps 0 | keeps 0 |
| 3.4 ns | +0.89 to +1.53 ns | +1.40 ns | none | keeps 0 (a race: SAE fell between decision and DOUT) | unknown |
| 3.8 ns | +0.48 to +1.54 ns | +0.99 ns | +1.60 ns | 1 (a race: DOUT changed after SAE fell) | unknown |
| 4.1 ns | +0.20 to +1.53 ns | +0.71 ns | +1.31 ns | 1 | 1 |

The model is never cleaner than the transistors and agrees with them in all four cases (project row cut_dout: 0,
met). With the shipped tap no read is cut at any corner (LATE stays low in the read bench).

## Electrical characteristics

Every figure is the least, typical (tt) and greatest over the five corners, from the run named under Sources.
"Extracted" means that the bench simulates the drawn sense core (conveyor pair and latch) from its extracted
netlist; the rest of the column is schematic with estimated wire loads. "Schematic" means that the bench uses
schematics only.

| parameter | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|
| read access, WL 50 % to DOUT 50 %, tap 01 | 1.19 (fs_cold) | 1.56 | 2.46 (ss_cold) | at most 3.5 (stretch 2.5) | ns | read bench, extracted |
| CLK to DOUT, tap 01 | 2.62 (ff_hot) | 3.40 | 5.42 (ss_cold) | | ns | read bench, extracted |
| selected bitline's largest distance from VCLAMP during a read | 18.9 (ss_cold) | 23.9 | 45.2 (ff_hot) | at most 60 | mV | read bench, extracted |
| the same, mean + 3 sigma of 10 mismatch samples at ff_hot | | | 56.1 | at most 60 | mV | excursion bench, extracted |
| input-referred offset of the sense path, sigma of 30 samples at ss_cold | | | 2.52 | at most 3 | uA | offset bench, extracted |
| the same, 200 samples at ss_cold | | | 2.62 | | uA | offset bench, extracted (doc/offset_long.rst) |
| sigma of the offset over the cell's read current, ss_cold | | | 0.089 | at most 0.167 | | offset bench, extracted |
| cell read current at the clamp level | 28.5 (ss_cold) | 51.7 | 77.9 (fs_cold) | | uA | model bench's cell block, schematic |
| conveyor bias J over the cell's read current | 2.87 (sf_hot) | 2.89 | 2.93 | at least 1 | | bias bench, schematic |
| the same, 30 mismatch samples at ff_hot | 2.61 | | 3.20 | at least 1 | | bias bench, schematic |
| conveyor X input resistance at the read bias | 147 (fs_cold) | 217 | 372 (sf_hot) | 0 to 400 | ohm | rx bench, extracted conveyor pair |
| conveyor loop phase margin, data line alone and with a bitline | 70.3 (sf_hot) | 82.1 | 88.6 | at least 45 | deg | loop bench, schematic |
| conveyor inner loop gain | 0.539 | 0.591 | 0.666 (ff_hot) | at most 0.7 | | loop bench, schematic |
| bias error 100 ns after enable | 0.35 | 0.56 | 0.97 (ff_hot) | at most 2 | % | startup bench, schematic |
| read power, back-to-back reads at 100 MHz, all supplies and VCLAMP | | 1.68 | | at most 1.7 | mW | power bench, tt, extracted |
| wake-up, conv_en to READY | | 7 | | | clock cycles | sequencer (RTL and gates) |
| bits read wrong: written pattern, both values, first read after reset | 0 | 0 | 0 | 0 | | column and read benches, extracted, every corner |
| bits read wrong, 10 mismatch samples at ss_cold | | | 0 | 0 | | read bench, extracted |
| model access time against the transistors | 0.14 (ss_cold) | 0.48 | 0.48 (tt) | at most 10 | % | model bench, extracted |
| model's SAE-to-decision time near the sensing edge against the transistors', ss_cold, tap 00 | | | 7.6 | at most 10 | % | model edge bench, extracted |
| sense core's offset with no mismatch, with its drawn supply wiring, ss_cold | | | -0.11 | -0.3 to 0.3 | uA | supply bench, extracted |
| largest drop of VDD, VSS wiring in the sense core | 1.47, 0.97 (ss_cold) | | 4.18, 2.58 (ff_hot) | at most 6 | mV | supply bench, extracted |

The sense core alone (the drawn conveyor pair and latch, signoff/sense_core.toml) has an offset sigma of 2.11 uA
over 30 samples at ss_cold. The bias settles within 2 % of its final value 22.2 to 40.1 ns after enable (fs_cold to
ss_cold), which the seven-cycle wake-up covers at 100 MHz.

The sense core is drawn with its matched devices in common centroid (the J sources of both conveyors with the
bias reference in one group, the conveyors' ratioed pairs, the latch's cross-coupled pairs in A B B A | B A A B)
and with as many fingers pointing each way; the layout script checks both on every build. The extraction that the
benches simulate is capacitance only. The supplies are judged by the resistance of the drawn wiring, which the
layout script computes at the kit's worst-case sheet and via resistance and the supply bench applies to the
extracted netlist (the last two rows above).

## Read access against tap and corner

Access grows with the delay-chain tap, because SAE comes later, and the offset that a read tolerates grows with it,
because the conveyed current has settled further. The shipped tap, 01, meets the 3.5 ns access and the 2.5 ns
stretch at every corner with the offset margin below. Every tap meets 3.5 ns. Figures from the column model with each corner's
parameters (`make model-sweep`, doc/model_sweep.rst); the crosses are the read bench on transistors at tap 01.

| corner | tap 00 | tap 01 | tap 10 | tap 11 | tap 01 on transistors |
|---|---|---|---|---|---|
| tt | 1.34 / 3.18 | 1.55 / 3.39 | 1.78 / 3.62 | 1.90 / 3.74 | 1.56 / 3.40 |
| ss_cold | 2.19 / 5.13 | 2.45 / 5.39 | 2.73 / 5.66 | 2.88 / 5.81 | 2.46 / 5.42 |
| ff_hot | 1.05 / 2.41 | 1.25 / 2.60 | 1.45 / 2.80 | 1.58 / 2.93 | 1.26 / 2.62 |
| sf_hot | 1.83 / 4.15 | 2.11 / 4.43 | 2.39 / 4.71 | 2.58 / 4.90 | 2.11 / 4.45 |
| fs_cold | 1.02 / 2.50 | 1.19 / 2.66 | 1.36 / 2.83 | 1.45 / 2.92 | 1.19 / 2.67 |

Each entry is access (WL to DOUT) / CLK to DOUT in ns.

![access against tap](datasheet/access_taps.png)

## Offset

The latch compares two currents, so its offset is a current, referred to the bitline. Over 200 mismatch samples at
ss_cold (doc/offset_long.rst) the sigma is 2.62 uA, the mean 0.08 uA and the largest offset 7.2 uA, against a read
current of 28.4 uA at that corner. The one-sided 95 % upper bound of the sigma over those samples is 2.86 uA,
below the specification's 3 uA. The Z mirrors set most of the offset (doc/offset_breakdown.rst).

The column model shows how much offset a read can take. An offset of either sign was added at the latch
(`+offset_ua=`) and the read bench's sequence run at each corner. With tap 01 the reads hold up to 26 uA at
ss_cold, 24 uA at sf_hot, 46 uA at tt, 56 uA at ff_hot and at least 60 uA at fs_cold, against a six-sigma offset of
15.7 uA. These are figures of the model, whose latch is fitted on three margins and compared with transistors near the
sensing edge at ss_cold and tap 00 only ("Column model"); the offset benches are the transistors' figures.

![offset histogram](datasheet/offset_histogram.png)

![read failures against offset](datasheet/offset_failures.png)

## Read-time budget

Each read bench splits its slowest read at WL's 50 % rise, SAE's 50 % rise and the latch's decision (|A - B| = VDD/2),
with tap 01.

| corner | CLK to WL | WL to SAE | SAE to decision | decision to DOUT | access (WL to DOUT) | CLK to DOUT |
|---|---|---|---|---|---|---|
| tt | 1.84 | 0.95 | 0.30 | 0.31 | 1.56 | 3.40 |
| ss_cold | 2.96 | 1.36 | 0.49 | 0.60 | 2.46 | 5.42 |
| ff_hot | 1.36 | 0.79 | 0.26 | 0.21 | 1.26 | 2.62 |
| sf_hot | 2.34 | 1.26 | 0.46 | 0.39 | 2.11 | 4.45 |
| fs_cold | 1.48 | 0.73 | 0.20 | 0.26 | 1.19 | 2.67 |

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
flow_borrow_margin). The next worst setup slack is 0.33 ns, on the column selects against the bitlines' restore.
The hold slack is 0.290 ns (slow) and 0.125 ns (fast).

The SDC takes the column's returns and the budgets of the analog blocks after the sequencer's outputs from the read
bench at the five corners (flow/analog_timing.py writes them; a test checks the committed SDC against it, and row
sdc_returns checks at every corner that the SDC covers the times the read bench measures):

| after the clock rise | max (ss_cold) | min (ff_hot) | unit |
|---|---|---|---|
| wl_far rise | 3.16 | 1.43 | ns |
| wl_far fall | 7.63 | 5.72 | ns |
| sense_done (DONE) rise | 5.89 | 2.84 | ns |
| sense_done fall | 7.95 | 5.82 | ns |

| output budget before the next clock rise | time | unit |
|---|---|---|
| wordline request rise to DONE (the read) | 3.08 | ns |
| wordline request fall to wl_far's fall | 0.66 | ns |
| sae_go rise to DONE | 2.41 | ns |
| pre_n fall (precharge on), csel, csel_n: the bitlines restored | 1.21 | ns |

All from the CI run of commit 05c069b. Paths that the timer sees but the logic cannot take are declared false with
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
Parameters of each corner as committed in rtl/params/ (from the CI run of commit 05c069b):

| parameter | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| i_cell_ua | 51.6576 | 28.4595 | 69.9944 | 30.6629 | 77.8477 |
| offset_ua | -0.200434 | -0.109295 | -0.24898 | -0.10898 | -0.307229 |
| t_clk_wl_ns | 1.84101 | 2.93254 | 1.3543 | 2.31795 | 1.47323 |
| t_conveyor_ns | 0.190165 | 0.240772 | 0.185199 | 0.298092 | 0.133441 |
| t_cut_ns | 0.775606 | 1.23984 | 0.562446 | 0.964419 | 0.628948 |
| t_decide_done_ns | 0.554118 | 0.964365 | 0.39856 | 0.728076 | 0.43705 |
| t_decide_dout0_ns | 0.3015 | 0.57003 | 0.216175 | 0.396697 | 0.246574 |
| t_decide_dout1_ns | 0.317121 | 0.599981 | 0.213515 | 0.40182 | 0.260097 |
| t_done_fall_ns | 0.470926 | 0.786356 | 0.311425 | 0.551398 | 0.390268 |
| t_latch_ns | 0.290175 | 0.504564 | 0.244397 | 0.444376 | 0.202327 |
| t_sae_fall_ns | 0.193287 | 0.291239 | 0.139578 | 0.222846 | 0.164011 |
| t_sense_ns | 0.212971 | 0.352525 | 0.157268 | 0.279132 | 0.167269 |
| t_tap0_ns | 0.385899 | 0.543088 | 0.325601 | 0.516948 | 0.296373 |
| t_tap1_ns | 0.611069 | 0.815759 | 0.538194 | 0.823453 | 0.463731 |
| t_tap2_ns | 0.843543 | 1.09541 | 0.742466 | 1.11573 | 0.641502 |
| t_tap3_ns | 0.971289 | 1.24726 | 0.877582 | 1.3066 | 0.732788 |
| t_wl_fall_clock_ns | 0.678449 | 1.07148 | 0.492767 | 0.835217 | 0.551834 |
| t_wl_fall_done_ns | 0.732828 | 1.22685 | 0.496606 | 0.902904 | 0.575269 |
| t_wl_far_ns | 0.106376 | 0.167876 | 0.0775499 | 0.133253 | 0.0857821 |
| t_write_ns | 0.0802853 | 0.123112 | 0.0666504 | 0.126247 | 0.0606316 |
| tau_conveyor_ns | 0.364549 | 0.426021 | 0.394178 | 0.617794 | 0.244426 |
| tau_latch_ns | 0.109101 | 0.227434 | 0.0850127 | 0.155347 | 0.0772282 |
<!-- end of column parameters -->

The model bench compares the model with the whole column on transistors at each corner, on the read bench's
sequence (a write and a read of each value on row 9):

| corner | cell current, uA | tau_conveyor, ns | t_latch, ns | tau_latch, ns | model access, ns | transistors, ns | error |
|---|---|---|---|---|---|---|---|
| tt | 51.7 | 0.36 | 0.29 | 0.109 | 1.549 | 1.557 | 0.48 % |
| ss_cold | 28.5 | 0.43 | 0.50 | 0.227 | 2.453 | 2.457 | 0.14 % |
| ff_hot | 70.0 | 0.39 | 0.24 | 0.085 | 1.250 | 1.256 | 0.46 % |
| sf_hot | 30.7 | 0.62 | 0.44 | 0.155 | 2.113 | 2.110 | 0.16 % |
| fs_cold | 77.9 | 0.24 | 0.20 | 0.077 | 1.185 | 1.188 | 0.21 % |

That sequence reads at full margin, where the access is a sum of fixed segments, so it does not test the model's
analog parameters (design review E6). The model edge bench (benches/model_edge.py, ss_cold only; it also runs the
cut reads of "Operation") does: with the same
block runs' parameters it reads row 9 of both values on transistors at tap 00, SAE when a whole read raises it, and a
test current against the cell's at 0.6, 0.95 and 1.25 of the share of the settled current conveyed at SAE (0.874,
so 0.52, 0.83 and 1.09 of i_cell), and the model on the same cases with that current as its offset. The latch
goes on integrating the conveyed current after SAE, which is still rising at tap 00, so the model weighs the current
after SAE by exp(-t / tau_latch) / tau_latch (a regenerative latch's response; no parameter is added). In the CI run
of commit 05c069b the model's DOUT is the transistors' in all six cases (right at 0.52 and 0.83, unknown where the
transistors read wrong at 1.09; row model_edge_dout: 0), and its SAE-to-decision time is within 4.9 % at 0.52 and
7.6 % at 0.83 of i_cell, faster than the transistors' (row model_edge_decision, at most 10 %: 7.58 %). In runs
beside the bench (2026-12-25, not in CI) the transistors read right up to about 0.89 of i_cell at tap 00 and the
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

The conveyor pair (both conveyors and their bias) is drawn in 6338 um2 and the latch in 943 um2, from the kit's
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
  sequencer's timing and the transistor access times: the CI run of commit 05c069b (`.ci/run` on a clean clone with
  an empty HOME, 2026-12-26). In it `signoff run signoff/fieldreadpath.toml` met every one of its 28 rows and ended
  SIGNOFF FAIL on a planted fault's build alone (the precharge fault, whose patch the flow could not route; it is
  rewritten since); the figures come from its spec folder. The CI run of commit d95dd6a gave the same figures and
  ended SIGNOFF PASS on both configurations. The curves were drawn from that folder by
  `make datasheet-plots` (scripts/datasheet_plots.py). The sense core alone (its offset of 2.11 uA, and the offset
  and drops with its supply wiring): `signoff run signoff/sense_core.toml` in the CI run of commit d95dd6a, SIGNOFF
  PASS, the same figures as in the CI run of 4047986.
- Access against tap and the offset sweep: the column model with the parameter files that the model bench wrote in
  that run (`make model-sweep`, scripts/model_sweep.py); model figures, not simulations of transistors.
- Offset histogram: `make offset-long`, 200 samples at ss_cold on the extracted sense core (doc/offset_long.rst).
- Layout: `make layout` (layout/sense_core.py).
- Column model parameters (the table in "Column model" and rtl/params/): the model bench's files of the CI run of
  commit 05c069b, written by `make column-params` (scripts/gen_column_params.py).
