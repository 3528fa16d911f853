Design review
=============

The plan was reviewed before design by readers who had no part in it, working concrete cases by hand.
Each finding below holds for the plan as first written. The table gives the failing case, its severity,
the fix that the design carries, and the bench that covers it with its result in the run named at the end.
R1 to R9 come from the first review of the plan; C1 to C4 from a second review of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by, result
   * - R1
     - Conveyors switched on at each access: the mirror gate nodes need 1.4 to 2.9 ns to charge at ss_cold, so X
       sits 100 mV high or the bitline dips 0.25 V at wordline rise.
     - critical
     - Conveyors and their bias stay on while out of reset (``conv_en``); off in reset, with a wake-up time.
     - ``read`` (``bl_excursion``), ``startup`` (``conveyor_startup``): see the results table.
   * - R2
     - One replica cell sets J: it can power up holding 1 (J near 0), and its current spread can put J below a strong cell.
     - critical
     - Stateless replica of four access and pull-down stacks with gates on, drain held at the clamp level by a common-gate
       device; J = 2.5 x the stack current plus a small start-up share (about 2.8 x in simulation).
     - ``bias``: ``bias_above_cell`` at every corner and ``bias_above_cell_mc`` over 30 samples at ff_hot.
   * - R3
     - rx is a near-cancellation: k from 0.96 to 1.04 over the corners, and k >= 1 makes rx negative.
     - high
     - M1 and M2 sized to similar inversion levels so that k stays near 1/n; M2 wide (60 um) so 1/gm2 stays small.
       An early cut did reach k > 1 at sf_hot (doc/failures.rst).
     - ``rx``: ``conveyor_rx`` at every corner (positive and at most 400 ohm).
   * - R4
     - Excursion budget without the mux drop and with too small a dip at wordline rise: 74 to 87 mV against 60.
     - critical
     - Mux PMOS of 16 um; split M2 so a small M2a closes the fast loop; J = 2.5 x Icell; unselected columns parked
       before precharge release.
     - ``read``: ``bl_excursion`` at every corner.
   * - R5
     - M4's drain at VX - VSG2 falls to 0.11 to 0.17 V at ss_cold and M4 leaves saturation.
     - high
     - M2 wide enough to sit near weak inversion; the ``rx`` bench prints M4's drain voltage (``m4_drain_v``).
     - ``rx`` at ss_cold: ``m4_drain_v`` 0.28 V.
   * - R6
     - The sequencer's orders rest on racing gate delays of a synthesised netlist.
     - high
     - Each edge waits for the signal it follows: wordlines wait for precharge off and the unselected columns parked,
       precharge and the column gates wait for the far-end wordline (``wl_far``) and the write drivers.
     - ``column`` (``pattern_tt``, ``pattern``); the sequencer's Icarus bench (``make test-sequencer``).
   * - R7
     - The loop M2, M3/M4, M1 is positive feedback of gain k < 1 and has no phase margin.
     - high
     - Phase margin taken at X between M2's source and the load, with the data line alone and with a selected
       bitline; the inner gain is printed.
     - ``loop``: ``conveyor_stability`` 71.2 deg at ss_cold; the inner gain is the project row ``conveyor_inner_gain``, 0.674 at ff_hot (D1).
   * - R8
     - Y wired to VCLAMP leaves VX - VY = VSG2 - VGS1, 0.1 to 0.25 V, moving with sf and fs.
     - high
     - Y from a replica conveyor at the same current densities, its X on VCLAMP.
     - ``rx``: ``vx_offset_mv``; ``read``: ``bl_excursion``.
   * - R9
     - Offset grows with J; the allocation sums to 2.8 uA.
     - medium
     - Matched Z mirror (M3b, M5) moved out of the fast loop and sized for matching.
     - ``offset``: ``offset_sigma`` and ``offset_six_sigma``, 30 samples at ss_cold.
   * - C1
     - Unselected column gates reopen at clock fall while the wordline is still high and the write driver still holds
       the data line, so a half-selected cell of a neighbouring column is overwritten.
     - high
     - Unselected columns reopen only after ``wl_far`` is low and both write drivers are off.
     - ``column``: column 1 is written with the complement first and read back after every write to column 0.
   * - C2
     - A Y replica with M1 diode-connected and M2 fed from a fixed source is a positive loop of gain gm2 ro and latches.
     - high
     - Already the form of the design: M2r and M1r are both diodes and SR has a fixed sink, so there is no loop.
     - ``startup``: prints the Y error after the ramp (``y_error_mv``) beside the J error.
   * - C3
     - Synthesis reduces ``pre_n = clk | any_wl`` to ``clk`` and removes the interlocks.
     - high
     - The far-end wordline state returns to the sequencer as ``wl_far``; the interlocks are instantiated kit cells
       kept through synthesis.
     - ``column`` on the synthesised netlist; ``make test-sequencer`` on RTL and gates.
   * - C4
     - An offset bench with a steady test current measures a settled path while a real read is sensed before it settles.
     - high
     - The offset bench releases the real precharge, steps the test current when a cell would start to conduct and fires
       SAE through the delay chain at the shipped tap.
     - ``offset``.

Review of the first circuit
---------------------------

The first circuit, simulated at every corner, was reviewed in the same way; D1 to D7 are its findings.
Results are figures of ``signoff sim`` runs of the named bench on 2026-12-25, on the schematic or on the
extracted sense core as each says, with the sizes of the time named, and of the whole sign-off run that the
README's results table names (extracted sense core, the rest of the column schematic).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by, result
   * - D1
     - The inner-gain figure (1.15 at ff_hot) was not a loop gain: M2's gate-source capacitance couples X to S.
       Broken at M4's gate at the read bias, the real inner gain was 0.89 to 0.93, 0.08 from latching.
     - high
     - The loop bench breaks the inner loop at M4's gate with the cell's current on X (double injection) and prints
       the gain, its least distance from +1 and the idle conveyor's gain. Standing sink 0.3 J, M1 60 um, M2 120 um,
       both in weak inversion (three attempts in doc/failures.rst; resized since, E13).
     - ``loop``: ``conveyor_inner_gain`` 0.556 to 0.674 (ff_hot), at least 0.34 from +1; ``rx`` at most 373 ohm
       (sf_hot), 305 ohm at ss_cold. Met. In the README's run (half-size Y replica): 0.548 to 0.659, rx 147 to 374 ohm.
   * - D2
     - Excursion under mismatch at ff_hot: mean + 3 sigma about 69 mV against 60, most of it the dip at wordline rise.
     - high
     - A short excursion bench (``excursion``: the column without its sequencer, the sequencer's edges as sources with
       their gaps at ff_hot, a read of each value) and the project row ``bl_excursion_mc``: mean + 3 sigma of 10
       samples at ff_hot, at most 60 mV. Mismatch switched off by groups showed the Y replica's share of the spread;
       the replica is now half a conveyor instead of a quarter (doc/failures.rst). The dip itself is not changed.
     - ``excursion`` at ff_hot, 10 samples, extracted core: mean + 3 sigma 59.5 mV with the quarter-size replica,
       55.9 mV with the half-size one (``signoff sim``, 2026-12-25); the whole run's figure is the README's. Met.
   * - D3
     - A read in the first cycles after reset, before the bias has woken, holds the wordline for 24 ns and loses the next write.
     - critical
     - Requests held off until ``ready``: a wake-up count of 7 clock rises after ``conv_en`` (70 ns at 100 MHz against
       a settle time of J and Y to 2 % of at most 59.5 ns, ``startup.t_settle_ns`` at sf_hot, 55.9 ns at ss_cold, with
       the quarter-size Y replica; 39.8 ns at ss_cold and 34.2 ns at sf_hot with the half-size one, README's run).
       A read extension ends at the next clock rise at the latest (a flop samples ``pre_n`` at each rise); the cut
       drops that cycle's stale request and raises ``late`` until the next completed read (doc/failures.rst).
     - The ``read`` bench requests a read from the first cycle after reset on (9 requests before ``ready``), then writes
       and reads each value; project row ``first_read``: wordlines raised before ready, every corner. First run as a
       bench of its own at tt, ss_cold, sf_hot and ff_hot: 9 requests held off with no wordline, ``ready`` at 97.2 to
       97.5 ns, 0 bits wrong, ``late`` never set; now folded into the ``read`` bench, whose figures the README gives.
       ``make test-sequencer`` on RTL and gates: a read in the first cycle after reset ignored, ``ready`` after exactly 7 rises after ``conv_en`` (after each of three resets),
       three reads without ``sense_done`` cut at the next rise with ``late`` set and the next access right, no
       output unknown after reset; 0 failures. With the sequencer before the fix the same bench raised a wordline in
       all 9 held-off cycles at tt; the read check then exits with an error, so the row gets no value and fails. Met.
   * - D4
     - The read bench could pass with a wrong read, and DOUT powered up at 1, so the first read was never timed.
     - high
     - The read bench prints no access time or excursion once a bit is read wrong, and none unless every read changed
       DOUT (tests plant both). DOUT's output latch starts at 1 and the bench's first read is of a 0, so both reads are
       timed. Project rows ``read_bits`` (``read.bit_errors`` at every corner) and ``read_bits_mc`` (D6).
     - ``read``: 0 bits wrong at every corner, both reads timed (README's run).
   * - D5
     - The offset bench starts settled with equal currents, while a real read follows a write.
     - medium
     - The offset bench writes first: the write driver pulls DL low for 2 ns (precharge off), then the precharge
       restores the lines for 4 ns (the column gives 5.4 ns from the write driver's release to the next wordline at
       ff_hot), then the read. The search takes 6 to 8 transients a sample instead of 14 (doc/failures.rst). A run of
       200 samples at ss_cold outside CI: ``make offset-long``, recorded in doc/offset_long.rst.
     - One ss_cold sample with and without the write: every conveyor node within 1 mV at the read's start, the trip
       point -3.0936 uA after a write on DL and -3.0943 uA after one on DLB against -3.0957 uA without. The 30-sample
       sigma is the README's ``offset_sigma`` (2.89 uA); over 200 samples (doc/offset_long.rst) sigma is 2.94 uA, every
       sample ran, and the largest offset, 7.9 uA, is 28 % of the read current. Met by the estimate; the one-sided
       95 % bound on sigma from 200 samples, 3.21 uA, is above the limit.
   * - D5
     - The offset bench starts settled with equal currents, while a real read follows a write.
     - medium
     - Open: start from the state after a write of the opposite value; a long run of 200 or more samples.
     - Not built yet.
   * - D6
     - The whole-column benches started from all-zero nodes (uic) and stopped at fs_cold and in some mismatch samples.
     - critical
     - A converged operating point with the sequencer in reset (``rshunt=1e12`` gives the PSP nodes a path to ground),
       ``reltol=1e-4``, and 10 fF wire loads on the inputs (doc/failures.rst).
     - ``read`` at all five corners: 0 bits wrong, access 1.66 (fs_cold) to 3.02 ns (sf_hot).
       ``read`` at ss_cold over 10 fixed-seed mismatch samples: every sample started and read every bit right,
       access 2.93 to 3.05 ns, excursion 16.4 to 23.4 mV.
       Project row ``read_bits_mc``: the read bench at ss_cold, 10 fixed-seed samples, every bit right in every sample
       (README's run).
   * - D7
     - Read time is mostly waiting on the shortest delay tap; CLK to DOUT is 5.1 to 5.7 ns.
     - high
     - The delay chain now has 8 stages with taps after 2, 4, 6 and 8 (TAP1 TAP0 = 00 to 11), about 0.2 ns a stage at
       the slow corners, which straddle the conveyor's settling; the shipped tap, 01 (4 stages), is set in one file
       (benches/tap.inc) for every bench. The read bench prints CLK to DOUT and the slowest read's budget.
     - Offset sigma at ss_cold, 30 samples, schematic, with the write first: 2.87 uA at 4 stages, 2.81 at 6, 2.80 at 8;
       the shorter tap costs 2 %. Read at sf_hot, schematic: access 3.02 ns at 8 stages, 2.19 ns at 4 (CLK to WL 2.07,
       WL to SAE 1.55, SAE to decision 0.20, decision to DOUT 0.44; CLK to DOUT 4.27 ns). On the extracted sense core
       (README's run) access is 2.95 ns at ss_cold and 2.65 ns at sf_hot, CLK to DOUT 5.64 and 4.76 ns: the 3.5 ns
       row is met with 0.55 ns to spare, the stretch row (2.5 ns) is missed after three recorded attempts (the tap,
       and two sizings of the latch's data path, doc/failures.rst); most of what the drawing added lies after the
       decision. Offset at the shipped tap on the extracted core: 2.89 uA (README's run).

Review of the built column
--------------------------

The built column (every row met, sense core drawn) was reviewed by reading the drawn GDS, the column model, the
logic benches and the flow, with the reviewers' own decks. E1 to E5, E11 and E12 concern the sense core and are
closed by its redrawing; E6 to E10 concern the column model, the routed sequencer and its constraints, and are
closed by the model edge bench, the routed netlist and the generated constraints. Results are those of the README's
run unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by, result
   * - E1
     - Supplies of the drawn pair: one VDD port at the edge, conveyor B's J source and both followers' drains on a
       0.2 um Metal3 track, VSS on one thin strip; with the wiring's resistance the core's offset with no mismatch at
       ss_cold moves from -0.41 to +11.0 uA, unseen by a capacitance-only extraction.
     - critical
     - Metal2 rails 2.2 um wide along both tie strips, each strip on them through two vias, fed from the cell's
       centre; the J group's sources on a rail of their own fed straight from the VDD port, the followers' drains on
       straps to the main rail. layout/sense_core.py writes the resistance of the wiring it drew (worst-case sheet
       and via resistance), and benches/core_supply.py runs the extracted core with it.
     - Project rows ``core_supply_offset`` (at most 0.3 uA at ss_cold), ``core_supply_vdd_drop`` and
       ``core_supply_vss_drop`` (at most 6 mV, every corner); planted fault ``narrow_vss_rail`` caught by the VSS
       drop. tests/test_sense_core.py: a rail's resistance against a hand calculation, and the J feed sharing no
       resistance with a follower; tests/test_core_supply.py: a missing network fails. A rail narrowed to a tenth
       moves the offset by at most 0.22 uA (doc/failures.rst).
   * - E2
     - J_A and J_B 112 um apart as mirror images, the bias reference inside A's half, finger directions 3:2.
     - high
     - J_A, J_B and the reference in one group at the pair's centre, ``d MMMBABAAM MBBABAMMM d`` in finger pairs of
       4u/0.5u, dummies at both ends.
     - The layout script's check (equal centroids, as many fingers each way) on every build; tests/test_sense_core.py
       reads the drawn group back as typed and stops on a moved finger.
   * - E3
     - Ratioed pairs side by side: M2a/M2b centroids 9 um apart, M3a/M4 of unequal fingers without dummies.
     - medium
     - M2a/M2b ``d BABBBBABBABBBBAB d`` in 4.5u fingers, M3a/M4 ``d BBABABB d`` in 1.5u fingers, M3b/M5
       ``d ABBA d``, each from equal finger pairs with dummies.
     - The layout script's check, as E2.
   * - E4
     - Fingers of matched devices pointing one way in one conveyor and the other way in the other; the latch pairs as
       single mirror-image fingers.
     - medium
     - Every matched group drawn from finger pairs (a drain strip between two fingers); the latch's cross-coupled
       pairs as one-finger devices in A B B A | B A A B.
     - The layout script's check of directions; tests/test_sense_core.py (a device with its fingers one way stops it).
   * - E5
     - Documents claiming common centroid where the drawing had none.
     - medium
     - The script checks what the documents claim; README, datasheet and doc/failures.rst describe the drawing as
       drawn (an old note corrected in doc/failures.rst).
     - As E2; reading of the documents against the script's floor plan.
   * - E6
     - The model's agreement row cannot fail on its analog parameters.
     - high
     - The model edge bench (benches/model_edge.py, ss_cold): reads of both values on transistors at tap 00, SAE
       timed as in a whole read, with a test current against the cell's at 0.6, 0.95 and 1.25 of the share conveyed
       at SAE, and the model on the same cases. The model took the margin at SAE while the latch goes on
       integrating the current after it (18 % slow at 0.83 of the cell current); it now weighs the current after
       SAE by exp(-t / tau_latch) / tau_latch. The datasheet says which of its figures come from the model alone.
     - Project rows ``model_edge_dout`` (0, met) and ``model_edge_decision`` (7.58 %, at most 10 %, met), CI run of
       05c069b. tests/test_model_edge.py: the comparison with known answers in both orders, bad input refused, and
       the model with the cell current halved or tau_conveyor doubled failing both rows on a committed run.
       Exploratory reads put the transistors' edge at about 0.89 of the cell current and the model's at about
       0.91, a gap no row covers (datasheet, "Column model").
   * - E7
     - The model hides unknown inputs (data, TAP, EN).
     - medium
     - Unknown write data writes an unknown bit; an unknown or floating TAP stops the simulation at a sense start;
       EN unknown while the request latches are open is reported and leaves the outputs unknown until reset, as in
       the gates (datasheet, "Pins"). A cut read: the cut reaches SAE 1.53 ns after the clock rise at ss_cold, so
       the latch may still decide; a new parameter, t_cut (from a block run of the routed sequencer), brings the
       model's SAE down at that time, DOUT taking the new value, keeping the old or going unknown at a race, and the
       datasheet says that DOUT is not defined in a cycle that raises LATE.
     - tests/test_model_inputs.py (data, TAP, EN, requests and reset release); project row ``cut_dout`` (0, met:
       reads cut at 3.0, 3.4, 3.8 and 4.1 ns on transistors against the model, CI run of 05c069b); tests/test_cut.py.
   * - E8
     - The routed sequencer holds cells that the simulated netlist lacks; the SDC's return delays come from no run.
     - medium
     - ``make sequencer`` runs the stock flow and writes its routed netlist, which every bench simulates (SPICE in
       the column benches, Verilog in the logic bench); the flow bench compares its routed netlist with the
       simulated one instance for instance. The read bench prints wl_far's and DONE's times after the clock rise and
       the analog budgets after the sequencer's outputs; flow/analog_timing.py writes the SDC's generated part from
       them.
     - ``flow_violations`` counts the differences (0); planted fault ``simulated_without_hold_cells`` caught (9);
       tests/test_flow.py checks the committed SDC against its generator; project row ``sdc_returns`` (the SDC
       covers the read bench's times at every corner, met). The routed sequencer costs 44 % more CPU in every
       whole-column bench, so CI's time is over its budget (signoff/pending, ci_time).
   * - E9
     - The flow's timing rows constrain little (borrowing, a false path, unconstrained outputs and late).
     - medium
     - The request latches' borrow margin printed beside the setup slack; false paths declared with their reasons
       (a request through the access gate while the clock is low, and two falls after an AND gate's first input);
       output budgets for the wordlines, sae_go, precharge and the column selects from the read bench; late held
       to half a cycle from its latch's gate. Request setup 3.0 ns and hold 0.3 ns and the reset release window in
       the pin table, checked in the model.
     - Project row ``flow_borrow_margin`` (2.73 ns, met); setup slack 0.000 ns (borrowing), next worst 0.33 ns on
       the column selects; hold 0.125 ns; tests/test_flow.py (borrow report, netlist comparison, time-outs);
       tests/test_model_inputs.py (requests and reset release).
   * - E10
     - Only the typical corner's parameter file ships; the slow corner's reads are never seen by the logic bench.
     - medium
     - The five corners' parameter files in rtl/params/ with their generator (``make column-params``), from the
       CI run of 05c069b and tabled in the datasheet with the command that compiles the model; the logic bench and
       reset test also at the ss_cold file, where every read ends on DONE after the clock's fall (the bench fails if
       none does); ``make flow`` depends on ``make sequencer``; openings shortened.
     - tests/test_column_params.py (files against the datasheet's table and the generator, bad runs refused);
       ``logic_bench`` and ``logic_reset`` met on RTL and the routed gates at tt and ss_cold (296 reads ending on
       DONE after the fall at ss_cold).
   * - E11
     - No statistical margin on the offset: 2.94 uA over 200 samples, a one-sided 95 % bound of 3.21 uA.
     - high
     - From the breakdown by device group (doc/offset_breakdown.rst: the Z mirrors three quarters of the variance,
       the latch a fifth), Z mirrors at 10u/1.2u and the cross-coupled pairs at twice their size.
     - ``make offset-long`` (doc/offset_long.rst): 2.65 uA over 200 samples, bound 2.89 uA; the aim of 2.6 uA missed
       by 0.05 uA (0.02 before E13) after three attempts (doc/failures.rst). ``offset_sigma`` over the CI row's 30 samples.
   * - E12
     - 1.05 ns of the 2.95 ns access after the decision at ss_cold; the stretch row missed by 0.45 ns.
     - medium
     - DOUT as NOR(QN, R) after stronger detectors; S carried over the PMOS row on Metal5; the delay chain's stages
       at L = 0.38u (the tap against the offset, three attempts in doc/failures.rst).
     - ``read`` at every corner, ``read_access_stretch``: see the README's results.
   * - E13
     - rx 423 ohm at ss, 1.08 V, 125 C (limit 400); no corner was slow and hot.
     - medium
     - M2 144 um, M1 72 um, M3a/M4 1.5u long, Is 0.25 J, equalizer 3u (doc/failures.rst).
     - ``conveyor_rx_temperature``: each corner at -40 and 125 C.

Twin nets of the drawn core, read from the extracted netlists (capacitance only) of the sign-off run of 82c8fe8
(signoff/sense_core.toml), whose drawing is that of the README's run: each net's wiring capacitance to all other
nets, summed. The conveyor pair: DL 33.3 and DLB 34.9 fF (DLB 1.6 fF more; their bars in the J group lie at
different heights), XA.S/XB.S 38.9/38.9, XA.DB/XB.DB 25.3/25.2, DA/DAB 25.9/25.9, Z/ZB 1.4/1.4. The latch: A/B 18.0/18.0, Z/ZB 6.3/6.3, and the detectors' outputs S 12.2 and R 13.6 fF
(S leaves on Metal5 over the PMOS row, R stays in the channel). The review before the redraw found DL/DLB within
1.2 %; they are now 5 % apart. The offset rows run the extracted core, so this asymmetry is inside their figures:
the core's offset with no mismatch is -0.14 uA at ss_cold (``core_supply``, ideal rails). S and R change only
after the decision, so their difference moves DOUT's and DONE's delays, not the offset. Neither is a limit; both
are left as drawn.
