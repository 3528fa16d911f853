// Read and write sequencer of the SRAM column read path, built from kit cells that synthesis keeps.
// It takes a request while the clock is low and, with the clock high, orders precharge, column select, wordline,
// write drivers and sense start, each edge waiting for the signal it must follow. A read lasts until the sense latch
// reports its data, at most to the next clock rise, which then cuts it and raises late; requests wait for ready.

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        we,
    input  logic [3:0]  row,
    input  logic [1:0]  col,
    input  logic        din,
    input  logic        wl_far,
    input  logic        sense_done,
    output logic [15:0] wl,
    output logic        pre_n,
    output logic [3:0]  csel,
    output logic [3:0]  csel_n,
    output logic        conv_en,
    output logic        sae_go,
    output logic        wd,
    output logic        wdb,
    output logic        ready,
    output logic        late
);

    localparam int WAKE_RISES = 7;   // the wake-up count (bias enable and wake-up, below)

    // Request latches: they take the request while the clock is low and precharge is on, so the row decode has
    // settled before the access.
    logic       latch_open;
    logic       en_latched;
    logic       we_latched;
    logic       din_latched;
    logic [3:0] row_latched;
    logic [1:0] col_latched;

    // Opens only with clock low and precharge back on.
    (* keep *) sg13g2_nor2_1 u_latch_open (.Y(latch_open), .A(clk), .B(pre_n));

    // Requests are held off until the bias has woken: ready changes only at a clock fall, while the latches may
    // open, so a request is either taken whole or not at all.
    logic en_ready;

    (* keep *) sg13g2_and2_1 u_en_ready (.X(en_ready), .A(en), .B(ready));

    // Only the enable is reset: the data latches must keep a write alive
    // until wl_far has fallen, even if reset arrives mid-access.
    (* keep *) sg13g2_dlhrq_1 u_en_latch (.Q(en_latched), .D(en_ready), .GATE(latch_open), .RESET_B(rst_n));
    (* keep *) sg13g2_dlhq_1 u_we_latch (.Q(we_latched), .D(we), .GATE(latch_open));
    (* keep *) sg13g2_dlhq_1 u_din_latch (.Q(din_latched), .D(din), .GATE(latch_open));

    for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : row_latch
        (* keep *) sg13g2_dlhq_1 u_latch (.Q(row_latched[bit_index]), .D(row[bit_index]), .GATE(latch_open));
    end

    for (genvar bit_index = 0; bit_index < 2; bit_index++) begin : col_latch
        (* keep *) sg13g2_dlhq_1 u_latch (.Q(col_latched[bit_index]), .D(col[bit_index]), .GATE(latch_open));
    end

    // Row and column decode
    logic [15:0] row_hit;
    logic [3:0]  column_unselected;

    assign row_hit           = 16'b1 << row_latched;
    assign column_unselected = ~(4'b1 << col_latched);

    // Access phase: with the clock high an enabled access lifts precharge, parks the unselected columns, then raises
    // the wordline and either starts the sense amplifier once wl_far is up (read) or pulls one data line low (write).
    // Each interlock edge waits for the driven output or wl_far that it must follow, so the ordering holds by
    // construction.
    logic access;
    logic wordline_phase;
    logic active;

    // A read lasts until the sense latch reports its data (sense_done), past the clock's fall where it must, but never
    // past the next clock rise: that rise cuts it and raises late. The extension latch follows the read request while
    // the clock is high and is cleared by sense_done, or by cut.
    // cut: a flop samples pre_n at each clock rise. Precharge still off at a rise means that the access of the
    // previous cycle still runs; then cut holds the extension cleared and keeps the stale request (the request
    // latches stayed shut) from starting an access, for that whole cycle. pre_n of a new access rises only after
    // its access signal, the column park and the array-ready gates, so the sample sees the previous cycle.
    logic read_request;
    logic cut;
    logic done_or_cut;
    logic extend_clear_n;
    logic extend;
    logic clock_take;

    (* keep *) sg13g2_nor2b_1 u_read_request (.Y(read_request), .A(we_latched), .B_N(en_latched));
    (* keep *) sg13g2_dfrbpq_1 u_cut (.Q(cut), .D(pre_n), .CLK(clk), .RESET_B(rst_n));
    (* keep *) sg13g2_or2_1 u_done_or_cut (.X(done_or_cut), .A(sense_done), .B(cut));
    (* keep *) sg13g2_nor2b_1 u_extend_clear (.Y(extend_clear_n), .A(done_or_cut), .B_N(rst_n));
    (* keep *) sg13g2_dlhrq_1 u_extend (.Q(extend), .D(read_request), .GATE(clk), .RESET_B(extend_clear_n));
    (* keep *) sg13g2_nor2b_1 u_clock_take (.Y(clock_take), .A(cut), .B_N(clk));
    (* keep *) sg13g2_a21o_1 u_access (.X(access), .A1(clock_take), .A2(en_latched), .B1(extend));

    // late: high from a clock rise that finds an access still running, which only a read waiting for sense_done can
    // be, until the next read that completes (sense_done) or reset. That rise ends the read extension: the read
    // returned no data (DOUT still holds the previous read's), and the request of the cycle that the rise starts is
    // dropped, since the request latches stayed shut while the read ran. The access after that cycle runs as usual.
    // The latch is set while cut is high, cleared by sense_done or reset (the clear wins).
    logic late_clear_n;

    (* keep *) sg13g2_nor2b_1 u_late_clear (.Y(late_clear_n), .A(sense_done), .B_N(rst_n));
    (* keep *) sg13g2_dlhrq_1 u_late (.Q(late), .D(1'b1), .GATE(cut), .RESET_B(late_clear_n));

    (* keep *) sg13g2_or2_1 u_wordline_phase (.X(wordline_phase), .A(access), .B(wl_far));

    // Precharge and column hold: off until wl_far, wd and wdb are all low.
    (* keep *) sg13g2_or4_1 u_active (.X(active), .A(access), .B(wl_far), .C(wd), .D(wdb));

    // Column select
    logic [3:0] column_park;
    logic [3:0] column_off;
    logic [3:0] column_ready;

    for (genvar column = 0; column < 4; column++) begin : column_select
        (* keep *) sg13g2_and2_1 u_park (.X(column_park[column]), .A(active), .B(column_unselected[column]));
        (* keep *) sg13g2_buf_4 u_csel_n_driver (.X(csel_n[column]), .A(column_park[column]));
        (* keep *) sg13g2_inv_4 u_csel_driver (.Y(csel[column]), .A(column_park[column]));
        // Off: csel low and csel_n high, read back from the driven pins.
        (* keep *) sg13g2_nor2b_1 u_off (.Y(column_off[column]), .A(csel[column]), .B_N(csel_n[column]));
        // Ready: selected, or unselected and off.
        (* keep *) sg13g2_nand2b_1 u_ready (.Y(column_ready[column]), .A_N(column_off[column]), .B(column_unselected[column]));
    end

    // Array ready: columns parked and precharge off
    logic columns_ready;
    logic array_ready;

    (* keep *) sg13g2_and4_1 u_columns_ready (.X(columns_ready), .A(column_ready[0]), .B(column_ready[1]), .C(column_ready[2]), .D(column_ready[3]));

    // Precharge is released only once the unselected columns are off: their gates' overlap
    // capacitance kicks the data lines, and the precharge absorbs that charge.
    logic precharge_release;

    (* keep *) sg13g2_and2_1 u_precharge_release (.X(precharge_release), .A(active), .B(columns_ready));
    (* keep *) sg13g2_buf_4 u_pre_n_driver (.X(pre_n), .A(precharge_release));
    (* keep *) sg13g2_and2_1 u_array_ready (.X(array_ready), .A(columns_ready), .B(pre_n));

    // Wordlines
    logic wordline_go;

    (* keep *) sg13g2_and2_1 u_wordline_go (.X(wordline_go), .A(access), .B(array_ready));

    for (genvar wordline = 0; wordline < 16; wordline++) begin : wordline_gate
        (* keep *) sg13g2_and2_1 u_gate (.X(wl[wordline]), .A(wordline_go), .B(row_hit[wordline]));
    end

    // Write drivers: held by wl_far after the clock falls.
    logic din_low;
    logic write_zero;
    logic write_one;

    (* keep *) sg13g2_inv_1 u_din_low (.Y(din_low), .A(din_latched));
    (* keep *) sg13g2_and4_1 u_write_zero (.X(write_zero), .A(wordline_phase), .B(we_latched), .C(din_low), .D(array_ready));
    (* keep *) sg13g2_and4_1 u_write_one (.X(write_one), .A(wordline_phase), .B(we_latched), .C(din_latched), .D(array_ready));
    (* keep *) sg13g2_buf_4 u_wd_driver (.X(wd), .A(write_zero));
    (* keep *) sg13g2_buf_4 u_wdb_driver (.X(wdb), .A(write_one));

    // Sense start
    logic read;
    logic sense;

    (* keep *) sg13g2_inv_1 u_read (.Y(read), .A(we_latched));
    (* keep *) sg13g2_and3_1 u_sense (.X(sense), .A(access), .B(read), .C(wl_far));
    (* keep *) sg13g2_buf_4 u_sae_go_driver (.X(sae_go), .A(sense));

    // Bias enable and wake-up: conv_en rises at the second clock rise after reset release; ready rises at the clock
    // fall after the WAKE_RISES-th clock rise after that (WAKE_RISES = 7: 70 ns at 100 MHz against at most 40.1 ns for
    // J and Y to come within 2 % of their settled values, benches/startup.sp, t_settle_ns at ss_cold). Until ready, en
    // is ignored: no access starts. The first access taken is the one requested for the (WAKE_RISES + 3)-th clock
    // rise after reset release (the tenth).
    logic [1:0] bias_stage;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) bias_stage <= 2'b00;
        else        bias_stage <= {bias_stage[0], 1'b1};
    end

    (* keep *) sg13g2_buf_4 u_conv_en_driver (.X(conv_en), .A(bias_stage[1]));

    // Wake-up count: WAKE_RISES clock rises with conv_en high, then ready at the next clock fall
    // (a 3-bit count: WAKE_RISES at most 7).
    logic [2:0] wake_count;
    logic       woken;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                       wake_count <= '0;
        else if (bias_stage[1] && !woken) wake_count <= wake_count + 3'd1;
    end

    assign woken = wake_count == 3'(WAKE_RISES);

    logic ready_stage;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) ready_stage <= 1'b0;
        else        ready_stage <= woken;
    end

    // Low in reset whatever the flop holds (it is reset only at an edge in simulation).
    (* keep *) sg13g2_and2_1 u_ready_driver (.X(ready), .A(ready_stage), .B(rst_n));

endmodule
