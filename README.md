# fieldreadpath

fieldreadpath is a current-mode SRAM column read path for one IO of an embedded memory on IHP SG13G2
(sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C, no trim). Each selected bitline is held at a clamp level by
the X node of a class A second-generation current conveyor (CCII+), after the regulated current cell of
"Class A CMOS Current Conveyors" (Fig. 2(a) and 5(a)). The conveyor passes the cell current to its Z output,
and a cross-coupled current latch compares the two Z currents. Four columns of 16 cells share a 4:1 mux,
and a sequencer of kit cells, placed and routed by the kit's stock flow, orders precharge, column select,
wordline, write drivers and sense enable.
Its main figure is read access, wordline to latched data, of at most 3.5 ns at the worst corner.

## Block diagram

```
 CLK, request ─► sequencer (rtl/, kit cells) ─► WL[15:0] ─► sg13g2_buf_8 ─► row loads ─┐
                   │ pre_n  │ csel, csel_n  │ conv_en  │ wd, wdb  │ sae_go     wl_far ◄──┘ (far-end OR)
                   ▼        ▼               │          │          ▼
 VCLAMP ─► precharge x4 ─ BL/BLB[3:0] ─► 4:1 mux ─ DL/DLB ─┬─► write_driver
           array: column 0 critical, columns 1..3 beside    └─► conveyor_pair: 2 x ccii + conveyor_bias
                                                                  │ Z, ZB
                                     delay_chain (TAP[1:0]) ─ SAE ─► latch ─► DOUT
```

| block | file | what it does |
|---|---|---|
| bitcell | spice/bitcell.sp | 6T cell on logic rules, about 28 uA read current at ss_cold |
| array | spice/array.sp | four columns of 16 cells with bitline wire loads (typed out by scripts/gen_array.py) |
| precharge | spice/precharge.sp | three PMOS to VCLAMP |
| colmux | spice/colmux.sp | 4:1 transmission gates, 16 um PMOS for the read current |
| write_driver | spice/write_driver.sp | NMOS pull-downs on DL and DLB |
| ccii | spice/ccii.sp | one conveyor: J into X, follower M1, split M2, X-loop mirror, Z mirror |
| conveyor_bias | spice/conveyor_bias.sp | stateless bias of four cell stacks, Y replica |
| conveyor_pair | spice/conveyor_pair.sp | two conveyors and their bias |
| latch | spice/latch.sp | current latch on the Z sinks, SR latch holding DOUT, DOUT as NOR(QN, R) one gate after the detectors |
| delay_chain | spice/delay_chain.sp | 8 inverters (L = 0.38u), taps after 2, 4, 6, 8 on static pins; the shipped tap, TAP1 TAP0 = 01 (4 stages), is set for every bench in benches/tap.inc |
| row_load | spice/row_load.sp | the rest of a wordline: 246 access gates and 190 um of wire |
| sequencer | rtl/sequencer.sv | read and write sequencer of sg13g2 cells, placed and routed by the kit's stock OpenROAD flow (flow/flow.py), whose routed netlist every bench simulates (as Verilog in the logic bench, as SPICE in the column benches); holds requests off until `ready`, cuts an overrunning read at the next clock rise and flags it on `late` |
| column model | rtl/column_model.sv | real-number model of the column around the sequencer's RTL, for chip simulations; its parameters come per corner from the model bench (benches/model.py), committed for the five corners in rtl/params/ |
| readpath | spice/readpath.sp | the top level |
| sense core layout | layout/sense_core.py | klayout.db script drawing conveyor_pair and latch from the kit's PCells, matched groups typed as patterns and checked for centroid and finger direction; writes build/gds/ (GDS and the resistance network of the supply wiring) and doc/sense_core_layout.png |
| supply bench | benches/core_supply.py | the drawn core's offset and rail drops with that network applied to its extracted netlist (benches/core_netlist.py) |
| layout rules | layout/rules.py | the project's check of LU.b and the wide-metal spacing rules on the drawn GDS |

doc/datasheet.md is the datasheet. doc/design_review.rst keeps the reviews of the plan and of the first circuit,
doc/failures.rst the design failures met on the way, doc/crossings.rst the runs at the crossings,
doc/offset_long.rst the long offset run, doc/offset_breakdown.rst the offset by device group and doc/model_sweep.rst
the column model over taps and offsets.

## Sequencer ports and wake-up

Inputs: `clk`, `rst_n`, the request (`en`, `we`, `row[3:0]`, `col[1:0]`, `din`, set up while the clock is low),
`wl_far` (far-end wordline state) and `sense_done` (DONE of the sense latch). Outputs, in this order:
`wl[15:0]`, `pre_n`, `csel[3:0]`, `csel_n[3:0]`, `conv_en`, `sae_go`, `wd`, `wdb`, `ready`, `late`
(spice/readpath.sp brings `READY` and `LATE` out as pins of the readpath).

- `conv_en` rises at the second clock rise after reset release and switches the conveyors and their bias on.
- `ready` rises at the clock fall after the 7th clock rise after `conv_en` (the 9th after reset release). Until then
  `en` is ignored: no access starts, whatever is requested. Datasheet figure: **wake-up time = 7 clock cycles**
  after `conv_en`; the first access taken is the one requested for the 10th clock rise after reset release (100 ns
  at 100 MHz). The count is set by the bias's settle time, J and Y within 2 % of their settled values after enable
  (`startup.t_settle_ns`, the run below): 28.1 ns at tt, 41.1 at ss_cold, 35.5 at sf_hot, 25.5 at ff_hot, 22.5
  at fs_cold (one conveyor on the bias, its X held by a source; with both conveyors and their data lines as in the
  column it settles later, still inside the count), against 70 ns of count at 100 MHz, the fastest clock (a slower clock only lengthens it).
- A read lasts past the clock's fall until `sense_done`, but never past the next clock rise. A rise that finds the
  previous access still running (precharge still off) ends it; that read returns no data (DOUT keeps the previous
  read's), the request of the cycle that starts at that rise is dropped, and `late` is high from that rise until the
  next completed read (`sense_done`) or reset. The access after that cycle runs as usual.

## Results

The datasheet (doc/datasheet.md) has every figure with its minimum, typical and maximum over the corners, the
timing diagram, access against tap, the offset histogram and the read-time budget.

All figures below come from `.ci/run` on a clean clone of commit 3425a96 with an empty HOME, on 8 cores with
nothing else running, 2026-12-26: `signoff run signoff/fieldreadpath.toml` ended SIGNOFF PASS (29 of 29 rows met,
the four planted faults caught) and `signoff run signoff/sense_core.toml` ended SIGNOFF PASS (5 of 5 rows, two
planted faults caught); the unit tests (391 with pytest and 12 of the netlist writer), the layout rules and, inside
signoff's logic bench, the sequencer's bench on RTL and the routed gates at tt and ss_cold passed. The generated
corner files and the SDC's record are written from the sign-off run of commit 82c8fe8 (`signoff run -j 6`, the same
circuit), whose figures are the same but for sdc_returns, judged there against the SDC of the circuit before. CPU
time of the whole CI run: 245.0 core-minutes (user) and 40.4 minutes of wall time, over the 150 core-minutes that CI
may take and the specification's aim of 30 minutes (signoff/pending, ci_time).

Netlists: the sense core (conveyor pair and latch) is drawn (layout/sense_core.py) and every bench that
instantiates it simulates its extracted netlist (capacitance only); the rest of the column (cells, precharge,
mux, write driver, delay chain, row loads, the routed sequencer without its wires' parasitics) is schematic with
estimated wire loads. The
conveyor's and the bias's own short benches (loop, bias, startup) use their schematics. signoff labels a row
"on the schematic" whenever any block of its bench is schematic; the "source" column says which blocks are drawn.

| row | limit | worst figure | corner | source |
|---|---|---|---|---|
| read_access (WL 50 % to DOUT 50 %) | <= 3.5 ns | 2.46 ns (tt 1.55, ff_hot 1.25, sf_hot 2.11, fs_cold 1.19) | ss_cold, the slowest of the five corners; reads are slower at ss, 1.08 V, 125 C, still within 3.5 ns | read bench; extracted sense core |
| read_access_stretch | <= 2.5 ns | 2.46 ns, met at the five corners; fails at ss, 1.08 V, 125 C (stretch, gates nothing) | ss_cold of the five | as above |
| bl_excursion | <= 60 mV | 32.7 mV (tt 20.8, ss_cold 22.7, ff_hot 31.1, fs_cold 30.4) for a read of the cell just written (read bench); at ff_hot the excursion bench's reads, which follow no write, move it further: 45.0 mV on its first read, from the power-up state, and 41.7 mV on its next, which follows a read of another row (no mismatch) | ff_hot (the read bench's reads: sf_hot) | read bench and excursion bench; extracted sense core |
| bl_excursion_mc (project row, D2: mean + 3 sigma of 10 samples) | <= 60 mV | 56.3 mV | ff_hot | excursion bench; extracted sense core |
| conveyor_rx | 0 to 400 ohm | 124 to 322 ohm (ss_cold 259) | fs_cold to sf_hot | rx bench; extracted conveyor pair |
| conveyor_rx_temperature (project row, E13: each corner's process and supply at -40 and 125 C) | 0 to 400 ohm | 116 to 364 ohm (sf_hot at 125 C 322) | ff_hot at -40 C to ss_cold at 125 C | as above |
| conveyor_stability (minor-loop phase margin at X, wherever the gain is at least 1) | >= 45 deg | 78.0 deg | ss_cold | loop bench; schematic conveyor |
| conveyor_inner_gain (project row, inner loop broken at M4's gate at the read bias) | <= 0.7 | 0.674 (0.580 to 0.674) | ff_hot | loop bench; schematic conveyor |
| conveyor_startup (J 100 ns after enable) | <= 2 % | 1.15 % | ff_hot | startup bench; schematic |
| bias_above_cell | >= 1 | 2.89 | sf_hot | bias bench; schematic |
| bias_above_cell_mc (30 samples) | >= 1 | 2.66 | ff_hot | bias bench; schematic |
| offset_sigma (30 samples, the read after a write) | <= 3 uA | 2.41 uA | ss_cold | offset bench; extracted sense core |
| offset_six_sigma (offset over read current) | <= 0.1667 | 0.085 | ss_cold | as above |
| core_offset_sigma (signoff/sense_core.toml, the drawn core alone, 30 samples) | <= 3 uA | 2.50 uA | ss_cold | extracted sense core |
| core_supply_offset (project row, E1: no mismatch, with the drawn supply wiring's resistance) | -0.3 to 0.3 uA | -0.12 uA (ideal rails -0.14 uA) | ss_cold | supply bench; extracted sense core and its supply network |
| core_supply_vdd_drop (project row, E1: port to the farthest device terminal) | <= 6 mV | 4.34 mV (ss_cold 1.55) | ff_hot | as above |
| core_supply_vss_drop (project row, E1) | <= 6 mV | 2.59 mV (ss_cold 0.97) | ff_hot | as above |
| pattern_tt | 0 bits wrong | 0 of 24 reads | tt | column bench; extracted sense core, routed sequencer |
| pattern | 0 bits wrong | 0 at all five corners | every corner | as above |
| read_bits (project row, D4) | 0 bits wrong | 0 at all five corners | every corner | read bench; extracted sense core |
| read_bits_mc (project row, D6: 10 samples) | 0 bits wrong | 0 in every sample | ss_cold | as above |
| first_read (project row, D3: wordlines raised for the 9 requests made before ready) | 0 | 0 at all five corners | every corner | as above |
| read_power (back-to-back reads at 100 MHz of two rows in two columns, DOUT changing on every second read) | <= 1.7 mW | 1.67 mW | tt | power bench; extracted sense core |
| model_access (column model's access against the transistors') | <= 10 % | 0.27 % (0.05 to 0.27) | sf_hot | model bench: block runs and the whole read, extracted sense core |
| model_edge_dout (project row, E6: the model's DOUT near the sensing edge, six reads) | 0 | 0 | ss_cold | model edge bench, extracted sense core |
| model_edge_decision (project row, E6: SAE to decision against the transistors') | <= 10 % | 7.80 % | ss_cold | as above |
| cut_dout (project row, E7: DOUT in reads cut at four times, transistors against the model) | 0 | 0 | ss_cold | as above |
| sdc_returns (project row, E8: the SDC's wl_far and DONE delays cover the read bench's) | >= 0 ns | 0.0016 ns (0.0016 to 0.51) | ff_hot | read bench |
| logic_bench (sequencer's bench around the column model, RTL and the routed gates, tt and ss_cold parameters) | 0 failures | 0 | | Icarus |
| logic_reset (unknown outputs after reset, RTL and gates) | 0 | 0 | | Icarus |
| flow_violations (router DRC, antennas, opens, supplies, kept cells, the routed netlist against the simulated one, KLayout DRC) | 0 | 0 | | stock ORFS flow, flow/flow.py |
| flow_setup_slack (slow and fast corners, 5 % derate) | >= 0 ns | 0.000 ns, the request latches' time borrowing; next worst 0.62 ns (the cut flop's input) | slow | as above |
| flow_borrow_margin (project row, E9: the request latches' time left to their borrowing limit) | >= 0 ns | 2.73 ns (fast 2.85) | slow | as above |
| flow_hold_slack | >= 0 ns | 0.125 ns | fast | as above |

The bl_excursion row's reads on the excursion bench (45.0 and 41.7 mV, no mismatch) are not from that run: they come
from `signoff sim signoff/fieldreadpath.toml excursion --corner ff_hot --samples 0` on commit 33f7143, the circuit of
that run, with the extracted sense core. The same bench at the other four corners gives at most 31.4 mV (fs_cold).

The sense core's configuration: DRC in the kit's KLayout deck 0 errors on both cells, LVS match on both, the
project's own rules (layout/rules.py: LU.b and the wide-metal spacing rules) 0 violations. The six planted faults
were caught: M1 at a third of its width fails conveyor_inner_gain (0.99); the conveyors' bias reference at ten units
instead of eight (drawn with one more finger pair at each end of the J group) fails conveyor_rx (489 ohm); precharge
coming back before wl_far (wl_far's input of the precharge hold tied low) fails the logic bench; the simulated
sequencer without the routed one's nine hold-fix cells fails flow_violations (9 cells unlike the routed netlist); a
substrate tie cut short fails the project's LU.b check; and the VSS rails at 0.4 um instead of 2.2 um fail
core_supply_vss_drop (10.5 mV at ff_hot). The core's offset does not see that rail: in the
symmetric drawing a rail at a tenth of its width moves it by 0.22 uA at most (doc/failures.rst).

The redraw also aimed at 1.6 mW of read power and 55 mV of excursion under mismatch: 1.63 mW and 56.1 mV were
reached on the synthesised sequencer, within the specification's 1.7 mW and 60 mV, so both aims are missed. With
the routed sequencer (clock-tree and fanout buffers) the read power is 1.68 mW.

### Column model

rtl/column_model.sv holds the sequencer's RTL and a model of the analog column whose parameters come, at each
corner, from the model bench's block runs (cell current at the clamp, delay chain at each tap, the sense path with
a cell read and with test currents, and the wordline path in place). The model bench then runs the model on the read
bench's sequence in Icarus and the whole read on transistors at the same corner: the model's access is within
0.5 % at every corner. The model edge bench (ss_cold) reads near the sensing edge at the shortest tap, with a
test current against the cell's, and cuts reads with an early clock rise, on transistors and in the model: the
model's DOUT agrees in every case and its decision time is within 7.8 %. The datasheet's column-model section gives its equations and how to load a corner.
`make model-sweep` runs it over taps and offsets (doc/model_sweep.rst).

### Read-time budget

Each read bench splits its slowest read at WL's 50 % rise, SAE's 50 % rise and the decision (|A - B| = VDD/2 in
the latch), from one waveform a corner (the run above, extracted sense core, shipped tap TAP = 01):

| corner | CLK to WL | WL to SAE | SAE to decision | decision to DOUT | WL to DOUT (access) | CLK to DOUT |
|---|---|---|---|---|---|---|
| ss_cold | 2.97 ns | 1.36 ns | 0.50 ns | 0.60 ns | 2.46 ns | 5.43 ns |
| sf_hot | 2.35 ns | 1.26 ns | 0.47 ns | 0.38 ns | 2.11 ns | 4.47 ns |
| tt | 1.86 ns | 0.95 ns | 0.29 ns | 0.31 ns | 1.55 ns | 3.41 ns |

### Layout

![sense core layout](doc/sense_core_layout.png)

conveyor_pair (top cell of both conveyors and their bias) 7387 um2 and latch 943 um2, drawn from the kit's PCells
by layout/sense_core.py. Each cell is a row of NMOS under a row of PMOS around one wiring channel.

- The J sources of both conveyors and the bias reference are one group at the pair's centre, typed as the pattern
  `d MMMBABAAM MBBABAMMM d` (A and B one conveyor's J each, M the reference, a letter a pair of 4u fingers around
  one drain strip, d a dummy). M2a/M2b (`d BABBBBABBABBBBAB d`), M3a/M4 (`d BBABABB d`) and M3b/M5 (`d ABBA d`)
  are common-centroid groups within each conveyor. Conveyor B is conveyor A's mirror image.
- The latch's cross-coupled NMOS and PMOS pairs are one-finger devices in the rows `A B B A | B A A B`, each PMOS
  finger over its NMOS twin; the B half is the A half's mirror image with every net exchanged for its twin, A/B,
  Z/ZB and the wires of the channel drawn as twisted pairs. S leaves the A half over the PMOS row on Metal5.
- The script stops when the centroids of a matched group differ or a matched device has more fingers pointing one
  way than the other (tests/test_sense_core.py moves a finger and expects the stop).
- Supplies: Metal2 rails 2.2 um wide along both tie strips, each device strip on them through two vias, fed from
  the cell's centre; the J group's sources on a rail of their own, joined to the VDD port apart from the rest; each
  follower's drain on a strap to the main rail.

Extraction is capacitance only, so every supply net is one node in the extracted netlist. The supplies are judged
by the resistance network that the script computes from what it drew (worst-case sheet and via resistance,
"SG13G2 Process Specification", sections 2.13 and 2.14), applied to the extracted netlist by the supply bench.
Extracted wiring capacitance: 18.0 fF on each latch node, 33.3 and 34.9 fF on DL and DLB (their bars in the J
group lie at different heights), 38.9 fF on each conveyor's M2 gate node and 25.3 fF on each Z mirror gate.

Outside CI: the crossings (doc/crossings.rst, schematic, on the circuit before this drawing), 200 offset samples
at ss_cold (doc/offset_long.rst: sigma 2.65 uA, one-sided 95 % bound 2.89 uA; the aim of 2.6 uA missed by 0.05 uA
after three attempts), the offset by device group on the previous core (doc/offset_breakdown.rst: the Z mirrors set
73 % of its variance, the latch 19 %, J and M2 8 %) and the column model over taps and offsets
(doc/model_sweep.rst, with the corner files of the sign-off run of 82c8fe8).

Everything that is not met or not built yet is listed in signoff/pending: CI's CPU time (245.0 core-minutes against
150, and 40 minutes of wall time against the specification's aim of 30), and three aims missed while their limits
are met: the offset's 2.6 uA over 200 samples, read power's 1.6 mW and the excursion under mismatch's 55 mV; and the
2.5 ns stretch, which fails at ss, 1.08 V, 125 C. No binding row of the specification is in it.

## Set-up

The project needs ngspice, Yosys (with read_slang), Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME` (default /opt/orfs/flow) and KLayout, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk),
Python 3 with NumPy, pytest, Matplotlib (the datasheet's plots) and KLayout's module (klayout.db), and `signoff`,
the sign-off command of this workplace.
Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off; `SIGNOFF OPEN` means that every failing
item is listed in signoff/pending.

The read bench holds a read requested from the first cycle after reset until `ready`, then writes and reads each
value, and prints its access time, CLK to DOUT, the time budget of its slowest read and the bitline excursion. Its
conveyor pair and latch are the drawn ones, extracted, so `make layout` must have written build/gds/ first (about 2 CPU minutes at tt):

    make sequencer layout && signoff sim signoff/fieldreadpath.toml read --corner tt --samples 0 -j 1

The model bench (block runs, the model in Icarus and the whole read on transistors, about 7 CPU minutes a corner):

    make sequencer layout && signoff sim signoff/fieldreadpath.toml model --corner tt --samples 0 -j 1

The model edge bench (the sensing edge and the cut reads, ss_cold, about 10 CPU minutes):
`signoff sim signoff/fieldreadpath.toml model_edge --corner ss_cold --samples 0 -j 1`.
The sequencer's logic bench and reset test around the column model, at the tt and ss_cold parameter files:
`make test-sequencer` (signoff's logic bench runs the same). The column model's parameter files of the five corners, written again from a whole sign-off
run's model bench: `make column-params RUN=build/signoff/fieldreadpath NAME="the run's name"`. The sequencer through
the stock OpenROAD flow, with its checks and timing at the slow and fast corners (about a minute): `make flow`.

The sense core alone (DRC, LVS, extraction and the core's offset over 30 samples):
`signoff run signoff/sense_core.toml`. The project's own layout rules: `make rules`.

The tests: unit tests (measurements, generators, the rule script, the flow's and the model's report readers), the
sequencer's bench in Icarus on RTL and gates (inside signoff's logic bench), the layout and its rules, and `signoff run` on every configuration in
signoff/:

    make check

Longer runs outside CI, with their results in doc/: `make crossings` (doc/crossings.rst), `make offset-long`
(200 offset samples at ss_cold, doc/offset_long.rst), `make offset-breakdown` (30 offset samples at ss_cold for
each group of devices, doc/offset_breakdown.rst), `make model-sweep` (the column model over taps and offsets
at the corners of the last whole sign-off run, doc/model_sweep.rst) and `make datasheet-plots` (the datasheet's
curves from that run).
