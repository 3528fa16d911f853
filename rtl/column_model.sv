// Real-number model of the column read path for chip simulations: the sequencer as RTL around a model of the
// analog column, whose delays and currents come per corner from a parameter file (+column_params=FILE).
// A wordline raises its cell's current on the selected bitline, the conveyors pass it to the latch, and from SAE on
// the latch decides on that current less its offset (what comes after SAE counting the less the later it comes),
// taking longer the smaller the margin; a margin that is not positive gives an unknown DOUT. A read cut at the next
// clock rise brings SAE down t_cut + t_sae_fall after that rise, and DOUT keeps its value if the latch has not
// decided by then, takes the read's if it has reached DOUT, and is unknown if SAE fell in between. Unknown write data
// writes an unknown bit, an unknown TAP stops the simulation, and a request or reset release outside its window
// (datasheet, "Pins") is reported and makes the outputs unknown.
`timescale 1ns/1ps

module column_analog (
    input  logic [15:0] wl,          // sequencer's wordline requests (zero delay)
    input  logic        pre_n,
    input  logic [3:0]  csel,
    input  logic        conv_en,
    input  logic        sae_go,
    input  logic        wd,
    input  logic        wdb,
    input  logic [1:0]  tap,
    output logic        wl_far,
    output logic        sense_done,
    output logic        dout
);

    // ---- Parameters ----------------------------------------------------------------------------------------------

    // Wordline: clock rise to WL 50 %, and WL 50 % fall after the clock's fall or after sense_done
    realtime t_clk_wl, t_wl_fall_clock, t_wl_fall_done;
    // Far end of the row back to the sequencer, and the sequencer's sense gate (wl_far to sae_go)
    realtime t_wl_far, t_sense;
    // Delay chain: sae_go to SAE at each tap, and SAE's fall; the clock rise that cuts a read to sae_go's fall
    realtime t_tap [4];
    realtime t_sae_fall;
    realtime t_cut;
    // Cell current at the clamp level; conveyor dead time and time constant from WL 50 %
    real     i_cell_ua;
    realtime t_conveyor, tau_conveyor;
    // Latch: decision time at a margin of i_cell_ua and its growth per e-fold of margin lost, systematic offset
    // (positive: against a 0), decision to DOUT (falling, rising) and to sense_done, and sense_done's fall after SAE's
    realtime t_latch, tau_latch;
    real     offset_ua;
    realtime t_decide_dout [2];
    realtime t_decide_done, t_done_fall;
    // Write: WL 50 % to the cell flipped, with the data line already pulled
    realtime t_write;

    // An offset of the chip simulation's own (a mismatch sample or sweep), added to the systematic one
    real mismatch_offset_ua = 0.0;

    task automatic set_parameter(input string name, input real value);
        if (name == "t_clk_wl_ns")         t_clk_wl = value;
        else if (name == "t_wl_fall_clock_ns")  t_wl_fall_clock = value;
        else if (name == "t_wl_fall_done_ns")   t_wl_fall_done = value;
        else if (name == "t_wl_far_ns")         t_wl_far = value;
        else if (name == "t_sense_ns")          t_sense = value;
        else if (name == "t_tap0_ns")           t_tap[0] = value;
        else if (name == "t_tap1_ns")           t_tap[1] = value;
        else if (name == "t_tap2_ns")           t_tap[2] = value;
        else if (name == "t_tap3_ns")           t_tap[3] = value;
        else if (name == "t_sae_fall_ns")       t_sae_fall = value;
        else if (name == "t_cut_ns")            t_cut = value;
        else if (name == "i_cell_ua")           i_cell_ua = value;
        else if (name == "t_conveyor_ns")       t_conveyor = value;
        else if (name == "tau_conveyor_ns")     tau_conveyor = value;
        else if (name == "t_latch_ns")          t_latch = value;
        else if (name == "tau_latch_ns")        tau_latch = value;
        else if (name == "offset_ua")           offset_ua = value;
        else if (name == "t_decide_dout0_ns")   t_decide_dout[0] = value;
        else if (name == "t_decide_dout1_ns")   t_decide_dout[1] = value;
        else if (name == "t_decide_done_ns")    t_decide_done = value;
        else if (name == "t_done_fall_ns")      t_done_fall = value;
        else if (name == "t_write_ns")          t_write = value;
        else $fatal(1, "column_model: unknown parameter %s", name);
    endtask

    localparam int PARAMETER_COUNT = 22;

    initial begin : load_parameters
        string path, line, name;
        int    handle, count;
        real   value;

        if (!$value$plusargs("column_params=%s", path)) $fatal(1, "column_model: no +column_params=FILE");
        void'($value$plusargs("offset_ua=%f", mismatch_offset_ua));
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "column_model: cannot open %s", path);
        count = 0;
        while ($fgets(line, handle)) begin
            if (line.len() < 2 || line[0] == "#") continue;
            if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "column_model: garbled line in %s: %s", path, line);
            set_parameter(name, value);
            count++;
        end
        $fclose(handle);
        if (count != PARAMETER_COUNT)
            $fatal(1, "column_model: %s sets %0d parameters, expected %0d", path, count, PARAMETER_COUNT);
        if (i_cell_ua <= 0.0 || tau_conveyor <= 0.0 || tau_latch <= 0.0)
            $fatal(1, "column_model: %s: cell current and time constants must be positive", path);
    end

    // ---- Wordlines ---------------------------------------------------------------------------------------------

    // The sequencer's outputs change at the clock edge or at sense_done; each block's delay is added here.
    realtime done_time = -1.0;

    logic [15:0] wordline = '0;       // WL at the cells, 50 % crossings
    realtime     wordline_rise [16];

    // The rise is slower than the fall: each edge of a request is numbered and takes effect only if no later edge
    // has come before it, so a request that falls before its WL has risen gives no WL (instead of one stuck high).
    for (genvar r = 0; r < 16; r++) begin : wordline_delay
        int edges = 0;
        int edge_due = 0;

        always @(wl[r]) begin
            edges++;
            if (wl[r] === 1'b0)
                edge_due <= #(sense_done === 1'b1 && done_time == $realtime ? t_wl_fall_done : t_wl_fall_clock) edges;
            else
                edge_due <= #(t_clk_wl) edges;
        end

        always @(edge_due) if (edge_due == edges) wordline[r] = wl[r];

        always @(posedge wordline[r]) wordline_rise[r] = $realtime;
    end

    initial wl_far = 1'b0;

    always @(wordline) wl_far <= #(t_wl_far) |wordline;

    // ---- Cells and writes --------------------------------------------------------------------------------------

    logic [3:0] cells [16];
    int         selected_column;

    initial for (int r = 0; r < 16; r++) cells[r] = 'x;

    // The selected column is the one whose gates are open; none or several leave it unknown.
    always_comb begin
        selected_column = -1;
        for (int c = 0; c < 4; c++)
            if (csel[c] === 1'b1) selected_column = (selected_column == -1) ? c : -2;
    end

    // A write flips its cell t_write after WL rises with a data line pulled, if both still hold then. A data line
    // that may be pulled (unknown write data gives unknown wd and wdb) writes an unknown bit.
    for (genvar r = 0; r < 16; r++) begin : cell_write
        int   column;
        logic value;

        always @(posedge wordline[r]) begin
            column = selected_column;
            value = (wd === 1'b1 && wdb === 1'b0) ? 1'b0 : (wdb === 1'b1 && wd === 1'b0) ? 1'b1 : 1'bx;
            if (wd !== 1'b0 || wdb !== 1'b0) begin
                #(t_write);
                if (column < 0)
                    for (int c = 0; c < 4; c++) cells[r][c] = 1'bx;
                else if (wordline[r] === 1'b1 && selected_column == column && (value ? wdb : wd) === 1'b1)
                    cells[r][column] = value;
                else
                    cells[r][column] = 1'bx;
            end
        end
    end

    // ---- Sense path ----------------------------------------------------------------------------------------------

    // sae_go comes from the sequencer's RTL, which passes it at once; at the delay chain's input it rises t_sense after
    // the RTL's sae_go (the sequencer's sense gate) and falls at once after sense_done, or t_cut after the clock rise
    // that cuts a read (a fall while sense_done is low: the cut flop, the read extension, the access and sense gates
    // and sae_go's driver). SAE rises t_tap[TAP] after the chain's input if that is still high then (the chain's foot
    // follows its input, spice/delay_chain.sp, so a shorter pulse gives no SAE) and falls t_sae_fall after it falls.
    logic    sae = 1'b0;
    int      sae_edges = 0;           // numbers sae_go's edges
    int      sae_rise_due = 0;        // takes a rise's number when it reaches SAE
    int      sae_fall_due = 0;        // and a fall's
    realtime chain_fall = 0.0;        // when the latest fall of sae_go reaches the chain's input

    always @(sae_go) begin : sense_start
        realtime input_delay;
        if (sae_go === 1'b1 && $isunknown(tap))
            $fatal(1, "column_model: TAP is %b at a sense start at %0.3f ns: it must be 00, 01, 10 or 11", tap, $realtime);
        sae_edges++;
        if (sae_go === 1'b1) begin
            sae_rise_due <= #(t_sense + t_tap[tap]) sae_edges;
        end else begin
            input_delay = (sae_go === 1'b0 && sense_done !== 1'b1) ? t_cut : 0.0;
            chain_fall = $realtime + input_delay;
            sae_fall_due <= #(input_delay + t_sae_fall) sae_edges;
        end
    end

    // a rise takes effect if no later edge of sae_go has come, or if the fall after it has not reached the chain yet
    always @(sae_rise_due)
        if (sae_rise_due == sae_edges || (sae_rise_due == sae_edges - 1 && $realtime < chain_fall)) sae = 1'b1;

    always @(sae_fall_due) if (sae_fall_due == sae_edges) sae = sae_go;

    // Cell current on the selected bitline at time t, through the conveyor's settling
    function automatic real conveyed_current_ua(input realtime since_wordline);
        if (since_wordline <= t_conveyor) return 0.0;
        return i_cell_ua * (1.0 - $exp(-(since_wordline - t_conveyor) / tau_conveyor));
    endfunction

    // Cell current that the latch decides on when SAE rises since_wordline after WL: the latch goes on integrating
    // the conveyed current after SAE, and regenerates what comes in a time t after SAE exp(-t / tau_latch) less than
    // what is there at SAE, so it sees the conveyed current weighted by exp(-t / tau_latch) / tau_latch from SAE on.
    // A settled current is seen whole, as in the latch's fit.
    function automatic real latched_current_ua(input realtime since_wordline);
        if (since_wordline >= t_conveyor)
            return i_cell_ua * (1.0 - $exp(-(since_wordline - t_conveyor) / tau_conveyor)
                                      * tau_conveyor / (tau_conveyor + tau_latch));
        // SAE before the dead time's end: the current starts t_conveyor - since_wordline after SAE
        return i_cell_ua * $exp(-(t_conveyor - since_wordline) / tau_latch) * tau_latch / (tau_conveyor + tau_latch);
    endfunction

    int   decision = 0;       // numbers the reads, so that a cut read's pending decision is dropped
    int   decision_due = 0;   // takes a read's number when its decision time has come
    int   done_due = 0;       // and when its DONE is due
    logic decided = 1'b0;
    logic read_value;

    // DOUT's changes are numbered too, so that SAE's fall can overrule one that is still on its way
    int      dout_changes = 0;
    int      dout_due = 0;
    logic    dout_next;
    realtime dout_change_at = 0.0;    // when the latest change reaches DOUT

    task automatic change_dout(input logic value, input realtime delay);
        dout_next = value;
        dout_changes++;
        dout_change_at = $realtime + delay;
        dout_due <= #(delay) dout_changes;
    endtask

    always @(dout_due) if (dout_due == dout_changes) dout = dout_next;

    initial begin
        dout = 1'bx;
        sense_done = 1'b0;
    end

    // At SAE's rise: the value read and the latch's decision time. A margin that is not positive decides nothing
    // known: DOUT becomes unknown t_latch + t_decide_dout0 after SAE if SAE is still high at t_latch, with no DONE.
    always @(posedge sae) begin : decide
        int  row;
        real margin_ua;
        real decision_time;

        decision++;
        decided = 1'b0;
        row = -1;
        for (int r = 0; r < 16; r++)
            if (wordline[r] === 1'b1) row = (row == -1) ? r : -2;
        read_value = (row >= 0 && selected_column >= 0) ? cells[row][selected_column] : 1'bx;

        // margin: the current the latch sees less the offset against this value
        margin_ua = 0.0;
        if (row >= 0 && conv_en === 1'b1 && pre_n === 1'b1 && !$isunknown(read_value)) begin
            margin_ua = latched_current_ua($realtime - wordline_rise[row]);
            margin_ua = margin_ua - (read_value ? -1.0 : 1.0) * (offset_ua + mismatch_offset_ua);
        end

        if (margin_ua <= 0.0) begin
            read_value = 1'bx;
            decision_time = t_latch;
        end else begin
            decision_time = t_latch + tau_latch * $ln(i_cell_ua / margin_ua);
        end
        decision_due <= #(decision_time > 0.0 ? decision_time : 0.0) decision;
    end

    always @(decision_due) begin
        if (decision_due == decision && sae === 1'b1) begin
            if ($isunknown(read_value)) begin
                change_dout(1'bx, t_decide_dout[0]);
            end else begin
                decided = 1'b1;
                change_dout(read_value, t_decide_dout[read_value]);
                done_due <= #(t_decide_done) decision;
            end
        end
    end

    // An unknown SAE (unknown sequencer outputs) leaves the latch, and so DOUT, unknown
    always @(sae) if ($isunknown(sae)) change_dout(1'bx, t_decide_dout[0]);

    // DONE comes only while the latch still holds its decision (SAE has not fallen since)
    always @(done_due) if (done_due == decision) sense_done = 1'b1;

    // SAE's fall resets the latch. With no decision DOUT keeps its value (the output latch holds the last data); a
    // decision whose new value has not reached DOUT yet leaves DOUT unknown, the output latch caught between (a read
    // cut at a clock rise, whose SAE falls t_cut + t_sae_fall after that rise).
    always @(negedge sae) begin
        decision++;
        if (decided && $realtime < dout_change_at && dout_next !== dout) change_dout(1'bx, 0.0);
        decided = 1'b0;
        sense_done <= #(t_done_fall) 1'b0;
    end

    always @(posedge sense_done) done_time = $realtime;

endmodule

// The read path as the chip sees it: the sequencer's RTL driving the analog column model.
module column_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       we,
    input  logic [3:0] row,
    input  logic [1:0] col,
    input  logic       din,
    input  logic [1:0] tap,
    output logic       dout,
    output logic       ready,
    output logic       late
);

    logic [15:0] wl;
    logic        pre_n, conv_en, sae_go, wd, wdb, wl_far, sense_done;
    logic [3:0]  csel, csel_n;
    logic        sequencer_rst_n, sequencer_ready, sequencer_late, column_dout;

    sequencer sequencer (
        .clk, .rst_n(sequencer_rst_n), .en, .we, .row, .col, .din, .wl_far, .sense_done,
        .wl, .pre_n, .csel, .csel_n, .conv_en, .sae_go, .wd, .wdb, .ready(sequencer_ready), .late(sequencer_late)
    );

    column_analog column (
        .wl, .pre_n, .csel, .conv_en, .sae_go, .wd, .wdb, .tap, .wl_far, .sense_done, .dout(column_dout)
    );

    // ---- Request and reset timing ------------------------------------------------------------------------------

    // The datasheet's windows ("Pins"): EN, WE, ROW, COL and DIN set up 3.0 ns before the clock rise at which the
    // request latches close, and held 0.3 ns after it; RST_N released at least 1.0 ns after a clock rise and 1.0 ns
    // before the next (the kit's slow library gives the reset flops up to 0.6 ns of recovery; the bias stage's first
    // flop is the one whose input differs from its reset value at the release).
    localparam realtime REQUEST_SETUP = 3.0;
    localparam realtime REQUEST_HOLD = 0.3;
    localparam realtime RESET_AFTER_RISE = 1.0;
    localparam realtime RESET_BEFORE_RISE = 1.0;
    localparam realtime NEVER = -1.0e9;

    // distance shorter than limit, on whole picoseconds (the timescale's precision)
    function automatic bit short(input realtime distance, input realtime limit);
        return distance < limit - 0.0005;
    endfunction

    realtime en_change = NEVER, we_change = NEVER, row_change = NEVER, col_change = NEVER, din_change = NEVER;
    realtime take_time = NEVER;      // the last clock rise at which the request latches closed on a request
    realtime rise_time = NEVER;
    realtime release_time = NEVER;
    logic    take_ready = 1'b0;      // READY at that rise: the sequencer takes EN
    logic    take_access = 1'b0;     // an access taken at that rise: the sequencer uses WE, ROW, COL and DIN
    bit      reset_unknown = 1'b0;   // a release outside its window: the sequencer's state is unknown until reset
    bit      en_warned = 1'b0;
    bit      requests_forced = 1'b0;

    // A request taken inside its window is passed to the sequencer as unknown for that access: the output of its
    // latch (of EN's for ROW and COL, whose latches are a bus) is forced to x until the latches open again or reset
    // comes; an unknown EN then leaves the outputs unknown until reset, as in the gates.
    task automatic request_violation(input string pin, input string window, input realtime distance);
        string side;
        realtime limit;
        if (window == "setup") begin
            side = "before";
            limit = REQUEST_SETUP;
        end else begin
            side = "after";
            limit = REQUEST_HOLD;
        end
        $display("column_model: ERROR at %0.3f ns: %s changed %0.3f ns %s the clock rise at %0.3f ns (%s %0.1f ns); the request is unknown for this access",
                 $realtime, pin, distance, side, take_time, window, limit);
        if (pin == "EN" || pin == "ROW" || pin == "COL") force sequencer.u_en_latch.Q = 1'bx;
        else if (pin == "WE")                            force sequencer.u_we_latch.Q = 1'bx;
        else if (pin == "DIN")                           force sequencer.u_din_latch.Q = 1'bx;
        else $fatal(1, "column_model: no request pin %s", pin);
        requests_forced = 1'b1;
    endtask

    task automatic release_requests();
        if (requests_forced) begin
            release sequencer.u_en_latch.Q;
            release sequencer.u_we_latch.Q;
            release sequencer.u_din_latch.Q;
            requests_forced = 1'b0;
        end
    endtask

    // Setup, where the latches close at a clock rise out of reset. EN counts once READY is up (before, the
    // sequencer ignores it), the rest when an access is taken.
    always @(negedge sequencer.latch_open) begin
        if (clk === 1'b1 && rst_n === 1'b1) begin
            take_time = $realtime;
            take_ready = sequencer_ready !== 1'b0;
            if (take_ready && short($realtime - en_change, REQUEST_SETUP))
                request_violation("EN", "setup", $realtime - en_change);
            take_access = take_ready && sequencer.en_latched !== 1'b0;
            if (take_access) begin
                if (short($realtime - we_change, REQUEST_SETUP))  request_violation("WE", "setup", $realtime - we_change);
                if (short($realtime - row_change, REQUEST_SETUP)) request_violation("ROW", "setup", $realtime - row_change);
                if (short($realtime - col_change, REQUEST_SETUP)) request_violation("COL", "setup", $realtime - col_change);
                if (short($realtime - din_change, REQUEST_SETUP)) request_violation("DIN", "setup", $realtime - din_change);
            end
        end
    end

    // Hold, at each change of a request after such a rise
    always @(en) begin
        en_change = $realtime;
        if (take_ready && short($realtime - take_time, REQUEST_HOLD)) request_violation("EN", "hold", $realtime - take_time);
    end
    always @(we) begin
        we_change = $realtime;
        if (take_access && short($realtime - take_time, REQUEST_HOLD)) request_violation("WE", "hold", $realtime - take_time);
    end
    always @(row) begin
        row_change = $realtime;
        if (take_access && short($realtime - take_time, REQUEST_HOLD)) request_violation("ROW", "hold", $realtime - take_time);
    end
    always @(col) begin
        col_change = $realtime;
        if (take_access && short($realtime - take_time, REQUEST_HOLD)) request_violation("COL", "hold", $realtime - take_time);
    end
    always @(din) begin
        din_change = $realtime;
        if (take_access && short($realtime - take_time, REQUEST_HOLD)) request_violation("DIN", "hold", $realtime - take_time);
    end

    always @(posedge sequencer.latch_open) if (sequencer.latch_open === 1'b1) release_requests();

    // EN unknown while the latches are open and READY is up: the gates' self-timed loops (access, precharge,
    // wl_far) then hold the wordlines, precharge and LATE unknown until reset, and so does the model.
    always @(en or sequencer.latch_open or sequencer_ready or rst_n) begin
        if (!en_warned && $isunknown(en) && sequencer.latch_open !== 1'b0 && rst_n === 1'b1 && sequencer_ready !== 1'b0) begin
            $display("column_model: ERROR at %0.3f ns: EN is unknown while the request latches are open; the outputs stay unknown until reset",
                     $realtime);
            en_warned = 1'b1;
        end
    end

    // Reset release: outside its window the sequencer gets RST_N as x, and READY, LATE and DOUT are unknown until
    // the next reset.
    task automatic reset_violation(input realtime distance, input string side);
        $display("column_model: ERROR at %0.3f ns: RST_N released %0.3f ns %s a clock rise (at least %0.1f ns); the outputs are unknown until the next reset",
                 $realtime, distance, side, side == "after" ? RESET_AFTER_RISE : RESET_BEFORE_RISE);
        reset_unknown = 1'b1;
    endtask

    always @(posedge clk) begin
        rise_time = $realtime;
        if (rst_n === 1'b1 && !reset_unknown && short($realtime - release_time, RESET_BEFORE_RISE))
            reset_violation($realtime - release_time, "before");
    end

    always @(posedge rst_n) begin
        release_time = $realtime;
        if (short($realtime - rise_time, RESET_AFTER_RISE)) reset_violation($realtime - rise_time, "after");
    end

    always @(negedge rst_n) begin
        reset_unknown = 1'b0;
        en_warned = 1'b0;
        take_ready = 1'b0;
        take_access = 1'b0;
        release_requests();
    end

    assign sequencer_rst_n = reset_unknown ? 1'bx : rst_n;
    assign ready = reset_unknown ? 1'bx : sequencer_ready;
    assign late  = reset_unknown ? 1'bx : sequencer_late;
    assign dout  = reset_unknown ? 1'bx : column_dout;

endmodule
