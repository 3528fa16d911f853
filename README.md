# fieldreadpath

fieldreadpath is a current-mode SRAM column read path for one IO of an embedded memory on IHP SG13G2
(sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C, no trim). Each selected bitline is held at a clamp level by
the X node of a class A second-generation current conveyor (CCII+), after the regulated current cell of
"Class A CMOS Current Conveyors" (Fig. 2(a) and 5(a)). The conveyor passes the cell current to its Z output,
and a cross-coupled current latch compares the two Z currents. Four columns of 16 cells share a 4:1 mux,
and a synthesised sequencer orders precharge, column select, wordline, write drivers and sense enable.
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
| latch | spice/latch.sp | current latch on the Z sinks, SR latch holding DOUT |
| delay_chain | spice/delay_chain.sp | 8 inverters, taps after 2, 4, 6, 8 on static pins; the shipped tap, TAP1 TAP0 = 01 (4 stages), is set for every bench in benches/tap.inc |
| row_load | spice/row_load.sp | the rest of a wordline: 246 access gates and 190 um of wire |
| sequencer | rtl/sequencer.sv | read and write sequencer, synthesised to sg13g2 cells and netlisted to SPICE; holds requests off until `ready`, cuts an overrunning read at the next clock rise and flags it on `late` |
| readpath | spice/readpath.sp | the top level |
| sense core layout | layout/sense_core.py | klayout.db script drawing conveyor_pair and latch from the kit's PCells (common centroid, mirror-image sides); writes build/gds/ and doc/sense_core_layout.png |
| layout rules | layout/rules.py | the project's check of LU.b and the wide-metal spacing rules on the drawn GDS |

doc/design_review.rst keeps the reviews of the plan and of the first circuit, doc/failures.rst the design failures met on the way,
doc/crossings.rst the runs at the crossings and doc/offset_long.rst the long offset run.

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
  (`startup.t_settle_ns`): 41.7 ns at tt, 55.9 at ss_cold, 59.5 at sf_hot, 37.6 at ff_hot, 31.9 at fs_cold, against
  70 ns of count at 100 MHz, the fastest clock (a slower clock only lengthens it).
- A read lasts past the clock's fall until `sense_done`, but never past the next clock rise. A rise that finds the
  previous access still running (precharge still off) ends it; that read returns no data (DOUT keeps the previous
  read's), the request of the cycle that starts at that rise is dropped, and `late` is high from that rise until the
  next completed read (`sense_done`) or reset. The access after that cycle runs as usual.

## Results

All figures come from `signoff run signoff/fieldreadpath.toml` of 2026-12-25 in `.ci/run` on a clean clone of
commit 62be3d1 (SIGNOFF OPEN, 13 of 19 rows met, the rest not built yet), every block on transistors in ngspice with
estimated wire loads (schematic; no layout is drawn yet, so nothing is extracted). The rows that say "extracted"
in the specification are judged here on the schematic.

| row | limit | worst figure | corner | source |
|---|---|---|---|---|
| read_access (WL 50 % to DOUT 50 %) | <= 3.5 ns | 3.02 ns (tt 2.20, ss_cold 2.99, ff_hot 1.96, fs_cold 1.66) | sf_hot | schematic |
| read_access_stretch | <= 2.5 ns | 3.02 ns, missed (stretch, gates nothing) | sf_hot | schematic |
| bl_excursion | <= 60 mV | 43.8 mV (tt 23.7, ss_cold 18.2, sf_hot 23.2, fs_cold 28.7) | ff_hot | schematic |
| conveyor_rx | 0 to 400 ohm | 147 to 373 ohm (ss_cold 305) | fs_cold to sf_hot | schematic |
| conveyor_stability (minor-loop phase margin at X, judged wherever the gain is at least 1) | >= 45 deg | 71.2 deg | ss_cold | schematic |
| conveyor_inner_gain (project row, inner loop broken at M4's gate at the read bias) | <= 0.7 | 0.674 (0.556 to 0.674) | ff_hot | schematic |
| conveyor_startup (J 100 ns after enable) | <= 2 % | 0.58 % | ff_hot | schematic |
| bias_above_cell | >= 1 | 2.88 | sf_hot | schematic |
| bias_above_cell_mc (30 samples) | >= 1 | 2.66 | ff_hot | schematic |
| offset_sigma (30 samples) | <= 3 uA | 2.47 uA | ss_cold | schematic |
| offset_six_sigma (offset over read current) | <= 0.1667 | 0.087 | ss_cold | schematic |
| pattern_tt | 0 bits wrong | 0 of 24 reads | tt | transistors with the synthesised sequencer |
| pattern | 0 bits wrong | 0 at all five corners | every corner | transistors with the synthesised sequencer |
| first_read (project row: read requested from the first cycle after reset, held off until ready, then write and read of each value) | 0 bits wrong | 0 of 2 reads, 9 requests held off with no wordline, ready at 97.3 ns (tt), 97.5 ns (ss_cold) | tt, ss_cold | transistors with the synthesised sequencer, `signoff sim`, not yet in a whole run |
| read_power (back-to-back reads, 100 MHz) | <= 1.7 mW | 1.52 mW | tt | schematic |
| model_access, logic_bench, logic_reset, flow_* | | not built yet | | |

Outside the sign-off run, the read bench at ss_cold over 10 fixed-seed mismatch samples
(`signoff sim signoff/fieldreadpath.toml read --corner ss_cold --samples 10`, 2026-12-25, schematic) read every
bit right in every sample, with access 2.93 to 3.05 ns and excursion 16.4 to 23.4 mV; it is not a row yet.

Everything that is not met or not built yet is listed in signoff/pending.

## Set-up

The project needs ngspice, Yosys (with read_slang), Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`
(default /opt/pdk), Python 3 with NumPy, pytest and KLayout's module (klayout.db), and `signoff`, the sign-off command of this workplace.
Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off; `SIGNOFF OPEN` means that every failing
item is listed in signoff/pending.

A read of both values at tt, printing access time and bitline excursion (about 5 minutes):

    make sequencer && signoff sim signoff/fieldreadpath.toml read --corner tt

The read bench holds a read requested from the first cycle after reset until `ready`, then writes and reads each
value, and prints its access time, CLK to DOUT, the time budget of its slowest read and the bitline excursion. Its
conveyor pair and latch are the drawn ones, extracted, so `make layout` must have written build/gds/ first:

    make sequencer layout && signoff sim signoff/fieldreadpath.toml read --corner tt --samples 0 -j 1

The sense core alone (DRC, LVS, extraction and the core's offset over 30 samples):
`signoff run signoff/sense_core.toml`. The project's own layout rules: `make rules`.

The tests: unit tests (measurements, generators, the rule script), the sequencer's bench in Icarus on RTL and gates,
the layout and its rules, and `signoff run` on every configuration in signoff/:

    make check

Longer runs outside CI, with their results in doc/: `make crossings` (doc/crossings.rst) and `make offset-long`
(200 offset samples at ss_cold, doc/offset_long.rst).
