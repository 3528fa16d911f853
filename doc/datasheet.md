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
raised. With the shipped tap no read is cut at any corner.

## Electrical characteristics

ELECTRICAL_TABLE

## Read access against tap and corner

ACCESS_SECTION

![access against tap](datasheet/access_taps.png)

## Offset

OFFSET_SECTION

![offset histogram](datasheet/offset_histogram.png)

![read failures against offset](datasheet/offset_failures.png)

## Read-time budget

BUDGET_SECTION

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

MODEL_SECTION

## Layout

![sense core layout](sense_core_layout.png)

The conveyor pair (both conveyors and their bias) is drawn in 5184 um2 and the latch in 619 um2, from the kit's PCells
by layout/sense_core.py. The matched devices are in common centroid with dummies, the two conveyors are mirror
images of each other, and so are the latch's halves. DRC with the kit's KLayout deck gives 0 errors, LVS matches,
and the project's own rules (LU.b and wide-metal spacing) give 0 violations. The rest of the column is schematic
with estimated wire loads.

## Sources

RUNS_SECTION
