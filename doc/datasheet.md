# fieldreadpath datasheet

fieldreadpath is the read and write path of one IO of an embedded SRAM on IHP SG13G2: four columns of 16 six-transistor
cells behind a 4:1 mux, read in current mode. During a read the selected bitline pair is held at a clamp level
(VCLAMP) by the X node of a class A current conveyor (CCII+) on each data line, after the regulated current cell of
"Class A CMOS Current Conveyors". Each conveyor passes its line's cell current to its Z output, and a cross-coupled
current latch, started by SAE through a tapped delay chain, compares the two Z currents and holds the result on DOUT.
A synthesised sequencer orders precharge, column select, wordline, write drivers and sense start from the clock and
the request, and holds requests off until the conveyors' bias has woken after reset.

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
| RST_N | in | reset, active low; switches the conveyors off and clears the sequencer's state |
| EN | in | access request for the next clock rise, set up while the clock is low |
| WE | in | 1: write, 0: read |
| ROW[3:0] | in | row address |
| COL[1:0] | in | column address |
| DIN | in | write data |
| TAP[1:0] | in | delay-chain tap, static: 00, 01, 10, 11 give 2, 4, 6, 8 stages; ship 01 |
| VCLAMP | in | bitline clamp level, VDD - 0.28 V, supplied by the chip (the benches drive it through 20 ohm, decoupled by a 20 x 20 um MIM capacitor) |
| DOUT | out | read data, held until the next read |
| READY | out | high once the bias has woken: requests are taken from the next clock rise |
| LATE | out | a read was cut at the next clock rise without data; high until the next completed read or reset |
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

A read that has not decided by the next clock rise is cut there. It returns no data (DOUT keeps the previous value
in the circuit, and is unknown in the model), the request of the cycle that the rise starts is dropped, and LATE is
raised. With the shipped tap no read is cut at any corner (LATE stays low in the read bench).

## Electrical characteristics

Every figure is the least, typical (tt) and greatest over the five corners, from the run named under Sources.
"Extracted" means that the bench simulates the drawn sense core (conveyor pair and latch) from its extracted
netlist; the rest of the column is schematic with estimated wire loads. "Schematic" means that the bench uses
schematics only.

| parameter | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|
| read access, WL 50 % to DOUT 50 %, tap 01 | 1.19 (fs_cold) | 1.56 | 2.46 (ss_cold) | at most 3.5 (stretch 2.5) | ns | read bench, extracted |
| CLK to DOUT, tap 01 | 2.49 (ff_hot) | 3.24 | 5.16 (ss_cold) | | ns | read bench, extracted |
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
| read power, back-to-back reads at 100 MHz, all supplies and VCLAMP | | 1.63 | | at most 1.7 | mW | power bench, tt, extracted |
| wake-up, conv_en to READY | | 7 | | | clock cycles | sequencer (RTL and gates) |
| bits read wrong: written pattern, both values, first read after reset | 0 | 0 | 0 | 0 | | column and read benches, extracted, every corner |
| bits read wrong, 10 mismatch samples at ss_cold | | | 0 | 0 | | read bench, extracted |
| model access time against the transistors | 0.10 (ff_hot) | 0.20 | 0.20 (tt) | at most 10 | % | model bench, extracted |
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
| tt | 1.34 / 3.02 | 1.55 / 3.23 | 1.78 / 3.46 | 1.90 / 3.58 | 1.56 / 3.24 |
| ss_cold | 2.20 / 4.90 | 2.46 / 5.16 | 2.73 / 5.43 | 2.88 / 5.58 | 2.46 / 5.16 |
| ff_hot | 1.06 / 2.29 | 1.26 / 2.49 | 1.45 / 2.68 | 1.58 / 2.81 | 1.26 / 2.49 |
| sf_hot | 1.85 / 3.96 | 2.12 / 4.23 | 2.40 / 4.51 | 2.58 / 4.69 | 2.12 / 4.23 |
| fs_cold | 1.03 / 2.38 | 1.19 / 2.54 | 1.36 / 2.71 | 1.45 / 2.80 | 1.19 / 2.54 |

Each entry is access (WL to DOUT) / CLK to DOUT in ns.

![access against tap](datasheet/access_taps.png)

## Offset

The latch compares two currents, so its offset is a current, referred to the bitline. Over 200 mismatch samples at
ss_cold (doc/offset_long.rst) the sigma is 2.62 uA, the mean 0.08 uA and the largest offset 7.2 uA, against a read
current of 28.4 uA at that corner. The one-sided 95 % upper bound of the sigma over those samples is 2.86 uA,
below the specification's 3 uA. The Z mirrors set most of the offset (doc/offset_breakdown.rst).

The column model shows how much offset a read can take. An offset of either sign was added at the latch
(`+offset_ua=`) and the read bench's sequence run at each corner. With tap 01 the reads hold up to 26 uA at
ss_cold, 22 uA at sf_hot, 44 uA at tt, 52 uA at ff_hot and at least 60 uA at fs_cold, against a six-sigma offset of
15.7 uA. These are figures of the model, whose latch is fitted on three margins; the offset benches are the
transistors' figures.

![offset histogram](datasheet/offset_histogram.png)

![read failures against offset](datasheet/offset_failures.png)

## Read-time budget

Each read bench splits its slowest read at WL's 50 % rise, SAE's 50 % rise and the latch's decision (|A - B| = VDD/2),
with tap 01.

| corner | CLK to WL | WL to SAE | SAE to decision | decision to DOUT | access (WL to DOUT) | CLK to DOUT |
|---|---|---|---|---|---|---|
| tt | 1.68 | 0.95 | 0.30 | 0.31 | 1.56 | 3.24 |
| ss_cold | 2.69 | 1.36 | 0.50 | 0.60 | 2.46 | 5.16 |
| ff_hot | 1.23 | 0.79 | 0.26 | 0.21 | 1.26 | 2.49 |
| sf_hot | 2.11 | 1.27 | 0.46 | 0.39 | 2.12 | 4.23 |
| fs_cold | 1.35 | 0.73 | 0.20 | 0.26 | 1.19 | 2.54 |

All times in ns. At ss_cold the read outlasts the clock's high phase and ends on DONE; the sequencer holds the
wordline until then.

![budget](datasheet/read_budget.png)

## Column model

rtl/column_model.sv models the read path for chip simulations. Module `column_model` has the readpath's pins and
holds the sequencer's RTL, so its logic is the real one. Module `column_analog` stands for the analog column and
computes each read from the block equations:

- WL rises t_clk_wl after the clock rise and falls t_wl_fall_clock after the clock fall, or t_wl_fall_done after
  DONE; wl_far follows WL after t_wl_far.
- SAE rises t_sense + t_tap[TAP] after wl_far.
- The current conveyed to the latch is i_cell (1 - exp(-(t - t_WL - t_conveyor) / tau_conveyor)) after WL's rise.
- At SAE the margin is that current less the offset against the value read (offset_ua from the block runs plus
  the model's own mismatch_offset_ua, set by `+offset_ua=`). A margin that is not positive gives DOUT = x and no
  DONE, so the sequencer cuts the read and raises LATE.
- Otherwise the latch decides after t_latch + tau_latch ln(i_cell / margin), and DOUT follows after t_decide_dout0
  or t_decide_dout1.

The parameters of each corner come from the model bench (benches/model.py), which runs the blocks at that corner
on transistors: a cell's current at the clamp level, the delay chain at each tap, the sense path with a cell read
and with test currents at three margins (for the conveyor's settling and the latch's decision), and the
sequencer with its wordline drivers and row loads in place. It writes `column_params.txt` in its run folder. Load
a corner with `+column_params=FILE`. tests/cases/model/column_params_tt.txt is the typical corner's file, and
serves the sequencer's logic bench.

The model bench compares the model with the whole column on transistors at each corner, on the read bench's
sequence (a write and a read of each value on row 9):

| corner | cell current, uA | tau_conveyor, ns | t_latch, ns | tau_latch, ns | model access, ns | transistors, ns | error |
|---|---|---|---|---|---|---|---|
| tt | 51.7 | 0.36 | 0.29 | 0.109 | 1.554 | 1.557 | 0.20 % |
| ss_cold | 28.5 | 0.43 | 0.50 | 0.227 | 2.457 | 2.460 | 0.11 % |
| ff_hot | 70.0 | 0.39 | 0.24 | 0.085 | 1.255 | 1.256 | 0.10 % |
| sf_hot | 30.7 | 0.62 | 0.44 | 0.155 | 2.122 | 2.120 | 0.11 % |
| fs_cold | 77.9 | 0.24 | 0.20 | 0.077 | 1.187 | 1.186 | 0.12 % |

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

- Electrical characteristics, budget, read timing diagram, model agreement and the transistor access times: the CI run of commit 82ab7e2
  (`.ci/run` on a clean clone with an empty HOME, 2026-12-25), `signoff run signoff/fieldreadpath.toml` and
  `signoff run signoff/sense_core.toml`, both SIGNOFF PASS. The curves were drawn from its spec folder by
  `make datasheet-plots` (scripts/datasheet_plots.py).
- Access against tap and the offset sweep: the column model with the parameter files that the model bench wrote in
  that run (`make model-sweep`, scripts/model_sweep.py); model figures, not simulations of transistors.
- Offset histogram: `make offset-long`, 200 samples at ss_cold on the extracted sense core (doc/offset_long.rst).
- Layout: `make layout` (layout/sense_core.py).
