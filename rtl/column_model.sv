// Real-number model of the column read path for chip simulations: the sequencer as RTL around a model of the
// analog column, whose delays and currents come per corner from a parameter file (+column_params=FILE).
// A wordline raises its cell's current on the selected bitline; the conveyors pass it to the latch with a dead time
// and a time constant, and at SAE the latch decides on that current less its offset, taking longer the smaller the
// margin. A read whose margin at SAE is not positive, or that SAE ends before the decision, gives an unknown DOUT.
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
    // Delay chain: sae_go to SAE at each tap, and SAE's fall
    realtime t_tap [4];
    realtime t_sae_fall;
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

    localparam int PARAMETER_COUNT = 21;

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

    // A write flips its cell t_write after WL rises with a data line pulled, if both still hold then.
    for (genvar r = 0; r < 16; r++) begin : cell_write
        int   column;
        logic value;

        always @(posedge wordline[r]) begin
            column = selected_column;
            value = (wd === 1'b1 && wdb !== 1'b1) ? 1'b0 : (wdb === 1'b1 && wd !== 1'b1) ? 1'b1 : 1'bx;
            if (wd === 1'b1 || wdb === 1'b1) begin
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

    // SAE follows sae_go through the chain when it rises and within t_sae_fall when it falls; as for the wordlines,
    // a sae_go pulse shorter than the chain gives no SAE (the chain's foot follows sae_go, spice/delay_chain.sp).
    logic sae = 1'b0;
    int   sae_edges = 0;
    int   sae_edge_due = 0;

    always @(sae_go) begin
        sae_edges++;
        sae_edge_due <= #(sae_go === 1'b1 ? t_sense + t_tap[tap] : t_sae_fall) sae_edges;
    end

    always @(sae_edge_due) if (sae_edge_due == sae_edges) sae = sae_go;

    // Cell current on the selected bitline at time t, through the conveyor's settling
    function automatic real conveyed_current_ua(input realtime since_wordline);
        if (since_wordline <= t_conveyor) return 0.0;
        return i_cell_ua * (1.0 - $exp(-(since_wordline - t_conveyor) / tau_conveyor));
    endfunction

    int   decision = 0;       // numbers the reads, so that a cut read's pending decision is dropped
    int   decision_due = 0;   // takes a read's number when its decision time has come
    logic decided = 1'b0;
    logic read_value;

    initial begin
        dout = 1'bx;
        sense_done = 1'b0;
    end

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

        // margin: conveyed current less the offset against this value
        margin_ua = 0.0;
        if (row >= 0 && conv_en === 1'b1 && pre_n === 1'b1 && !$isunknown(read_value)) begin
            margin_ua = conveyed_current_ua($realtime - wordline_rise[row]);
            margin_ua = margin_ua - (read_value ? -1.0 : 1.0) * (offset_ua + mismatch_offset_ua);
        end

        if (margin_ua <= 0.0) begin
            dout <= #(t_latch + t_decide_dout[0]) 1'bx;
        end else begin
            decision_time = t_latch + tau_latch * $ln(i_cell_ua / margin_ua);
            decision_due <= #(decision_time > 0.0 ? decision_time : 0.0) decision;
        end
    end

    always @(decision_due) begin
        if (decision_due == decision && sae === 1'b1) begin
            decided = 1'b1;
            dout <= #(t_decide_dout[read_value]) read_value;
            sense_done <= #(t_decide_done) 1'b1;
        end
    end

    // SAE's fall resets the latch; a read not yet decided leaves DOUT unknown (the circuit keeps the old data and the
    // sequencer raises late).
    always @(negedge sae) begin
        decision++;
        if (!decided) dout <= #(t_decide_dout[0]) 1'bx;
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

    sequencer sequencer (
        .clk, .rst_n, .en, .we, .row, .col, .din, .wl_far, .sense_done,
        .wl, .pre_n, .csel, .csel_n, .conv_en, .sae_go, .wd, .wdb, .ready, .late
    );

    column_analog column (
        .wl, .pre_n, .csel, .conv_en, .sae_go, .wd, .wdb, .tap, .wl_far, .sense_done, .dout
    );

endmodule
