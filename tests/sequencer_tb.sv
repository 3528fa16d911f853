// Self-checking bench of the sequencer (RTL or gates) around the column model at one corner's parameters.
`timescale 1ns/1ps

// The sequencer, RTL or gate netlist, drives column_analog (rtl/column_model.sv), whose parameters come from
// +column_params=FILE (rtl/params/, at tt and ss_cold in the Makefile and the logic bench). A plan of clock cycles
// drives the requests: reset, the wake-up, every cell written and read back, reads of cells never written and reads
// failed by the model's offset (cut at the next rise, late), resets mid-access, random traffic. DOUT is checked after
// each read against a reference memory, and monitors check the order of the sequencer's edges, the wake-up, the
// settled outputs of each phase and the hold of a read past the clock's fall until DONE.
// +expect_done_after_fall: at least one read must end on DONE after the clock's fall (the slow corner's case).
module sequencer_tb;

    localparam real PERIOD = 10.0;
    localparam real SETUP  = 3.0;
    localparam real HOLD   = 0.3;
    localparam int  MAX_REPORTS = 40;
    // With the parameters of the CI run of commit 4047986 the slowest read gives DOUT 3.23 ns after the clock rise at
    // tt, and at ss_cold 5.16 ns, with DONE after the clock's fall. The phase checks and the DOUT sample come 0.5 ns
    // before the next edge; the run checks that the model's delays leave the reset in an access phase time to
    // settle before then.
    localparam real PHASE_CHECK_BEFORE = 0.5;
    localparam real DOUT_SAMPLE_BEFORE = 0.5;
    // Model offset that makes a read fail: against the cell's value, far beyond any cell current
    localparam real FAIL_OFFSET_UA = 1.0e6;
    localparam logic [1:0] TAP = 2'b01;   // the shipped tap (benches/tap.inc)
    // a reset in an access phase comes this long after a write's flip, or halfway between the flip and the latest
    // reset whose wordline fall still settles by the phase check, whichever is earlier; never nearer the flip than
    // MIN_RESET_MARGIN
    localparam real RESET_MARGIN = 0.2;
    localparam real MIN_RESET_MARGIN = 0.05;
    // The sequencer's wake-up count (WAKE_RISES in rtl/sequencer.sv): conv_en rises at the second clock rise
    // after reset release, ready at the fall after WAKE_RISES more, and the first access taken is at rise WAKE_RISES + 3.
    localparam int  WAKE_RISES = 7;

    // Design ports
    logic        clk    = 1'b0;
    logic        rst_n  = 1'b0;
    logic        en     = 1'b0;
    logic        we     = 1'b0;
    logic [3:0]  row    = '0;
    logic [1:0]  col    = '0;
    logic        din    = 1'b0;
    wire         wl_far;
    wire         sense_done;
    wire  [15:0] wl;
    wire         pre_n;
    wire  [3:0]  csel;
    wire  [3:0]  csel_n;
    wire         conv_en;
    wire         sae_go;
    wire         wd;
    wire         wdb;
    wire         ready;
    wire         late;

    wire         dout;
    logic [1:0]  tap = TAP;

    sequencer dut (.*);

    // The column: wordline delays, wl_far, cells, conveyors, delay chain and latch
    column_analog column (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Bookkeeping
    string label = "rtl";
    int    failures = 0;
    int    unknowns = 0;
    int    checks = 0;
    int    reads_checked = 0;
    int    reads_failed = 0;
    int    resets = 0;
    realtime slowest_dout = 0.0;
    int    ready_rises = 0;
    int    cuts = 0;
    int    done_after_fall = 0;
    realtime latest_done = 0.0;
    bit    checking = 1'b0;

    function automatic void fail(input string message);
        failures++;
        if (failures <= MAX_REPORTS) $display("FAIL at %0.3f ns: %s", $realtime, message);
    endfunction

    // Request of the current or coming access
    // fails: a read that the column cannot complete (a cell never written, or the model's offset against it)
    typedef struct packed {
        logic       active;
        logic       we;
        logic [3:0] row;
        logic [1:0] col;
        logic       din;
        logic       fails;
    } request_t;

    request_t current = '0;
    int       rises_since_reset = 0;

    // A read that fails gets no sense_done and runs on through the precharge phase (overrun, with the read in
    // overrun_request) until the next rise cuts it; late is expected from that rise to the next sense_done or reset.
    request_t overrun_request = '0;
    bit       overrun = 1'b0;
    bit       late_expected = 1'b0;

    always @(posedge sense_done) late_expected = 1'b0;

    always @(posedge clk) rises_since_reset <= rst_n ? rises_since_reset + 1 : 0;

    always @(negedge rst_n) begin
        resets++;
        current.active = 1'b0;
        rises_since_reset <= 0;
        late_expected = 1'b0;
    end

    function automatic bit ready_expected();
        return rst_n && (rises_since_reset > WAKE_RISES + 2 || (rises_since_reset == WAKE_RISES + 2 && !clk));
    endfunction

    // Reference memory: what was last written to each cell, x until then
    logic [3:0] expected [16];

    function automatic logic column_parked(input int column);
        return csel[column] === 1'b0 && csel_n[column] === 1'b1;
    endfunction

    // A write reaches only the requested cell.
    always @(wl or wd or wdb or csel or csel_n) begin
        if (checking && wl != 0 && (wd === 1'b1 || wdb === 1'b1))
            for (int r = 0; r < 16; r++)
                if (wl[r] === 1'b1)
                    for (int c = 0; c < 4; c++)
                        if (!column_parked(c) && (r != current.row || c != current.col))
                            fail($sformatf("write reached row %0d column %0d", r, c));
    end

    // Unknown outputs
    wire [30:0] outputs = {wl, pre_n, csel, csel_n, conv_en, sae_go, wd, wdb, ready, late};

    always @(outputs) begin
        if (checking && $isunknown(outputs)) begin
            unknowns++;
            fail($sformatf("unknown output %b", outputs));
        end
    end

    always @(posedge rst_n) begin
        #0.5;
        if (checking && $isunknown(outputs)) fail($sformatf("unknown output %b after reset release", outputs));
    end

    // Wake-up: ready rises at the clock fall after rise WAKE_RISES + 2 after reset release, and nothing
    // starts before it: no precharge release, wordline, data line or sense start.
    always @(posedge ready) begin
        if (checking) begin
            ready_rises++;
            if (rises_since_reset != WAKE_RISES + 2 || clk !== 1'b0)
                fail($sformatf("ready rose %0d clock rises after reset release with clock %b, expected %0d with clock low",
                               rises_since_reset, clk, WAKE_RISES + 2));
        end
    end

    always @(wl or pre_n or wd or wdb or sae_go) begin
        if (checking && rst_n === 1'b1 && ready !== 1'b1 && (wl != 0 || pre_n !== 1'b0 || wd !== 1'b0 || wdb !== 1'b0 || sae_go !== 1'b0))
            fail("access before ready");
    end

    // Order 1 and 2: wordline after precharge off and columns parked
    always @(wl) begin
        if (checking && wl != 0) begin
            if (!clk || !current.active)
                fail("wordline outside an access");
            if (wl !== (16'b1 << current.row))
                fail($sformatf("wordlines %h, expected row %0d", wl, current.row));
            if (pre_n !== 1'b1)
                fail("wordline while precharge is on");
            for (int c = 0; c < 4; c++)
                if (c != current.col && !column_parked(c))
                    fail($sformatf("wordline before column %0d parked", c));
        end
    end

    // Order 2: data lines after columns parked
    always @(posedge wd or posedge wdb) begin
        if (checking) begin
            if (!current.active || !current.we || !clk)
                fail("data line pulled outside a write");
            if (wd === wdb)
                fail("both data lines pulled");
            if (wd !== ~current.din || wdb !== current.din)
                fail("wrong data line pulled");
            for (int c = 0; c < 4; c++)
                if (c != current.col && !column_parked(c))
                    fail($sformatf("data line before column %0d parked", c));
        end
    end

    // Order 4: data lines released only after wl_far
    always @(negedge wd or negedge wdb) begin
        if (checking && wl_far !== 1'b0)
            fail("data line released while wl_far is high");
    end

    // Order 3: precharge back on only after wl_far and data lines
    always @(negedge pre_n) begin
        if (checking && (wl_far !== 1'b0 || wl !== '0 || wd !== 1'b0 || wdb !== 1'b0))
            fail("precharge on before wl_far, wordline or data lines low");
    end

    always @(posedge pre_n) begin
        if (checking && (!current.active || !clk))
            fail("precharge off outside an access");
    end

    // Order 2 and 5: columns park before and reopen after
    logic [3:0] csel_before   = '1;
    logic [3:0] csel_n_before = '0;

    always @(csel or csel_n) begin
        if (checking) begin
            for (int c = 0; c < 4; c++) begin
                if ((csel_before[c] === 1'b1 && csel[c] !== 1'b1) ||
                    (csel_n_before[c] === 1'b0 && csel_n[c] !== 1'b0)) begin
                    if (!current.active || c == current.col || !clk)
                        fail($sformatf("column %0d parked outside an access", c));
                    if (wl !== '0 || wd !== 1'b0 || wdb !== 1'b0)
                        fail($sformatf("column %0d parked late", c));
                end
                if ((csel_before[c] === 1'b0 && csel[c] !== 1'b0) ||
                    (csel_n_before[c] === 1'b1 && csel_n[c] !== 1'b1)) begin
                    if (wl_far !== 1'b0 || wl !== '0 || wd !== 1'b0 || wdb !== 1'b0)
                        fail($sformatf("column %0d reopened before wl_far and data lines low", c));
                end
            end
        end
        csel_before   = csel;
        csel_n_before = csel_n;
    end

    // Sense start: reads only, after wl_far
    always @(posedge sae_go) begin
        if (checking) begin
            if (!current.active || current.we || !clk)
                fail("sense start outside a read");
            if (wl_far !== 1'b1)
                fail("sense start before wl_far");
        end
    end

    // A read still running at the clock's fall holds its wordline, sense start and precharge release until DONE
    // (or, with no DONE, until the next rise cuts it); the reads that end on DONE after the fall are counted.
    request_t held_read = '0;
    bit       holding = 1'b0;
    bit       done_in_cycle = 1'b0;
    realtime  last_rise = 0.0;

    always @(posedge clk) begin
        holding = 1'b0;
        done_in_cycle = 1'b0;
        last_rise = $realtime;
    end

    always @(negedge clk) begin
        held_read = current;
        holding = checking && rst_n === 1'b1 && current.active && !current.we && !done_in_cycle;
    end

    always @(negedge rst_n) holding = 1'b0;

    always @(posedge sense_done) begin
        done_in_cycle = 1'b1;
        if (checking && $realtime - last_rise > latest_done) latest_done = $realtime - last_rise;
        if (checking && holding) done_after_fall++;
        holding = 1'b0;
    end

    always @(wl or sae_go or pre_n) begin
        if (holding && clk === 1'b0 && sense_done !== 1'b1 &&
            (wl !== (16'b1 << held_read.row) || sae_go !== 1'b1 || pre_n !== 1'b1)) begin
            fail($sformatf("read row %0d column %0d ended after the clock's fall before DONE: wl %h sae_go %b pre_n %b",
                           held_read.row, held_read.col, wl, sae_go, pre_n));
            holding = 1'b0;   // reported once, and not counted as ended on DONE
        end
    end

    realtime dout_change = 0.0;

    always @(dout) dout_change = $realtime;

    // DOUT after each read, sampled before the next rise: the value last written, x for a read that fails.
    // A read that reset ends is not checked.
    always @(posedge clk) begin : dout_check
        request_t read;
        logic     want;
        int       resets_before;
        realtime  rise;

        read = current;
        want = read.fails ? 1'bx : expected[read.row][read.col];
        resets_before = resets;
        rise = $realtime;
        #(PERIOD - DOUT_SAMPLE_BEFORE);
        if (checking && read.active && !read.we && resets == resets_before) begin
            if (dout !== want)
                fail($sformatf("read row %0d column %0d gave DOUT %b, expected %b", read.row, read.col, dout, want));
            else if (want === 1'bx)
                reads_failed++;
            else
                reads_checked++;
            if (!read.fails && dout_change - rise > slowest_dout) slowest_dout = dout_change - rise;
        end
    end

    // Settled values in each phase
    function automatic void check_outputs(input string phase);
        logic [15:0] wl_want;
        logic        pre_n_want;
        logic [3:0]  csel_want;
        logic        sae_want;
        logic        wd_want;
        logic        wdb_want;
        logic        conv_en_want;
        logic        ready_want;
        logic        late_want;
        logic        access_now;
        request_t    running;

        // An overrunning read keeps its outputs through the precharge phase.
        running    = (!clk && overrun) ? overrun_request : current;
        access_now = (clk && current.active) || (!clk && overrun);
        wl_want    = access_now ? 16'b1 << running.row : '0;
        pre_n_want = access_now;
        csel_want  = access_now ? 4'b1 << running.col : 4'b1111;
        sae_want   = access_now && !running.we;
        wd_want    = access_now && running.we && !running.din;
        wdb_want   = access_now && running.we && running.din;
        conv_en_want = rst_n && rises_since_reset >= 2;
        ready_want = ready_expected();
        late_want  = late_expected;

        checks++;
        if (wl !== wl_want || pre_n !== pre_n_want || csel !== csel_want ||
            csel_n !== ~csel_want || sae_go !== sae_want || wd !== wd_want ||
            wdb !== wdb_want || conv_en !== conv_en_want || ready !== ready_want || late !== late_want)
            fail($sformatf("%s: wl %h pre_n %b csel %b csel_n %b sae_go %b wd %b wdb %b conv_en %b ready %b late %b, expected wl %h pre_n %b csel %b sae_go %b wd %b wdb %b conv_en %b ready %b late %b",
                           phase, wl, pre_n, csel, csel_n, sae_go, wd, wdb, conv_en, ready, late,
                           wl_want, pre_n_want, csel_want, sae_want, wd_want, wdb_want, conv_en_want, ready_want, late_want));
    endfunction

    always @(posedge clk) begin
        #(PERIOD / 2 - PHASE_CHECK_BEFORE);
        if (checking) check_outputs("access phase");
    end

    always @(negedge clk) begin
        #(PERIOD / 2 - PHASE_CHECK_BEFORE);
        if (checking) check_outputs("precharge phase");
    end

    // Stimulus: a plan of clock cycles, run by one process
    typedef struct packed {
        logic       access;
        logic       write;
        logic [3:0] row;
        logic [1:0] col;
        logic       data;
        logic       release_reset;
        logic       reset_mid_access;
        logic       no_done;
    } step_t;

    step_t plan [1024];
    int    steps = 0;

    function automatic void add(input logic access, input logic write, input logic [3:0] r,
                                input logic [1:0] c, input logic data);
        step_t step;
        step.access = access;
        step.write  = write;
        step.row    = r;
        step.col    = c;
        step.data   = data;
        step.release_reset    = 1'b0;
        step.reset_mid_access = 1'b0;
        step.no_done          = 1'b0;
        plan[steps] = step;
        steps++;
    endfunction

    function automatic void mark_last(input logic release_reset, input logic reset_mid_access);
        step_t step;
        step = plan[steps - 1];
        step.release_reset    = release_reset;
        step.reset_mid_access = reset_mid_access;
        plan[steps - 1] = step;
    endfunction

    function automatic void add_random(input int count);
        repeat (count) add(($urandom % 10) < 7, $urandom, $urandom, $urandom, $urandom);
    endfunction

    // Random requests while the bias wakes: all ignored
    function automatic void add_wake_up();
        add_random(WAKE_RISES + 1);
    endfunction

    // A read failed by the model's offset: the next rise cuts it and drops that cycle's request
    // (a write of the complement to the next row, or no request), late stays up until the next
    // completed read, and the accesses after it run: a write and a read of the cell.
    function automatic void add_read_without_done(input logic [3:0] r, input logic [1:0] c, input logic data,
                                                  input logic request_dropped);
        step_t step;
        add(1'b1, 1'b0, $urandom, $urandom, $urandom);
        step = plan[steps - 1];
        step.no_done = 1'b1;
        plan[steps - 1] = step;
        add(request_dropped, 1'b1, r + 4'd1, c, !data);
        add(1'b1, 1'b1, r, c, data);
        add(1'b1, 1'b0, r, c, $urandom);
    endfunction

    // Reset asserted in an access phase, held three cycles, released with clock low
    function automatic void add_reset_during(input logic write);
        add(1'b1, write, $urandom, $urandom, $urandom);
        mark_last(1'b0, 1'b1);
        add_random(3);
        add_random(1);
        mark_last(1'b1, 1'b0);
        add_wake_up();
    endfunction

    function automatic void scramble();
        en  = $urandom;
        we  = $urandom;
        row = $urandom;
        col = $urandom;
        din = $urandom;
    endfunction

    // A read of a cell never written gets no decision either; the request of the cycle that cuts it
    // (a write of that cell) is dropped, so the cell is still unwritten for the read after it.
    function automatic void add_read_unwritten(input logic [3:0] r, input logic [1:0] c);
        add(1'b1, 1'b0, r, c, $urandom);
        add(1'b1, 1'b1, r, c, 1'b1);
        add(1'b1, 1'b0, r, c, $urandom);
        add(1'b1, 1'b1, r, c, 1'b0);
    endfunction

    real     base_offset_ua;
    realtime reset_delay, flip_delay, settle_margin;

    initial begin
        void'($value$plusargs("label=%s", label));
        if ($test$plusargs("vcd")) begin
            $dumpfile({"sequencer_", label, ".vcd"});
            $dumpvars(0, sequencer_tb);
        end
        for (int r = 0; r < 16; r++) expected[r] = 'x;

        // Requests during reset must be ignored, and so must those before ready: a read
        // requested in the first cycle after reset, then random requests while the bias wakes.
        repeat (3) add(1'b1, $urandom, $urandom, $urandom, $urandom);
        add(1'b1, 1'b0, 0, 0, 1'b1);
        mark_last(1'b1, 1'b0);
        add_wake_up();

        // Reads of a cell never written
        add_read_unwritten(15, 3);

        // Every cell written, then read back
        for (int r = 0; r < 16; r++)
            for (int c = 0; c < 4; c++)
                add(1'b1, 1'b1, r, c, ((r * 5 + c * 3) >> 1) & 1);
        for (int r = 0; r < 16; r++)
            for (int c = 0; c < 4; c++)
                add(1'b1, 1'b0, r, c, $urandom);

        // The analog bench's sequence
        add(1'b1, 1'b0, 5, 2, 1'b0);
        add(1'b1, 1'b1, 9, 1, 1'b0);
        add(1'b1, 1'b0, 9, 1, 1'b0);

        // Reads whose sense_done never comes, with a request or none in the cycle that cuts them
        add_read_without_done(3, 1, 1'b0, 1'b1);
        add_read_without_done(3, 1, 1'b1, 1'b0);
        add_read_without_done(12, 3, 1'b0, 1'b1);

        // Idle cycles, random traffic, resets in a write and in a read
        repeat (3) add(1'b0, $urandom, $urandom, $urandom, $urandom);
        add_random(600);
        add_reset_during(1'b1);
        add_random(40);
        add_reset_during(1'b0);
        add_random(40);

        // Run: request set up before the clock rise, scrambled after the hold time.
        #1.0 checking = 1'b1;
        base_offset_ua = column.mismatch_offset_ua;
        // Reset in an access phase comes once a write has flipped its cell, while a read still waits for SAE.
        flip_delay = column.t_clk_wl + column.t_write;
        settle_margin = PERIOD / 2 - PHASE_CHECK_BEFORE - column.t_wl_fall_clock - column.t_wl_far - flip_delay;
        reset_delay = flip_delay + ((settle_margin / 2 < RESET_MARGIN) ? settle_margin / 2 : RESET_MARGIN);
        // at most halfway into a positive settle margin, so the wordline's fall settles by the phase check whenever
        // the reset is at least MIN_RESET_MARGIN after the flip
        if (reset_delay < flip_delay + MIN_RESET_MARGIN ||
            reset_delay >= column.t_clk_wl + column.t_wl_far + column.t_sense + column.t_tap[TAP] || reset_delay < HOLD)
            fail("the model's delays leave no time for a reset between a write's flip and a read's SAE, settled by the phase check");
        for (int index = 0; index < steps; index++) begin
            step_t step;
            step = plan[index];
            @(negedge clk);
            if (step.release_reset) begin
                #1.0;
                en    = 1'b0;
                rst_n = 1'b1;
                #(PERIOD / 2 - SETUP - 1.0);
            end else begin
                #(PERIOD / 2 - SETUP);
            end
            en  = step.access;
            we  = step.write;
            row = step.row;
            col = step.col;
            din = step.data;
            // The request of the cycle after an overrunning read is dropped: the latches stayed shut.
            overrun_request = current;
            overrun        = current.active && !current.we && current.fails;
            current.active = step.access && rst_n && rises_since_reset >= WAKE_RISES + 2 && !overrun;
            current.we     = step.write;
            current.row    = step.row;
            current.col    = step.col;
            current.din    = step.data;
            current.fails  = !step.write && (step.no_done || expected[step.row][step.col] === 1'bx);
            if (current.active && current.we) expected[current.row][current.col] = current.din;
            // The offset counts against the value read (positive: against a 0).
            column.mismatch_offset_ua = !step.no_done ? base_offset_ua :
                                        expected[step.row][step.col] === 1'b1 ? -FAIL_OFFSET_UA : FAIL_OFFSET_UA;
            @(posedge clk);
            if (overrun) begin
                late_expected = 1'b1;
                cuts++;
                overrun = 1'b0;
            end
            #(HOLD);
            scramble();
            if (step.reset_mid_access) begin
                #(reset_delay - HOLD);
                rst_n = 1'b0;
            end
        end

        // Idle to the end
        @(negedge clk);
        #(PERIOD / 2 - SETUP);
        en = 1'b0;
        current.active = 1'b0;
        #(2 * PERIOD);
        if (reads_checked < 64) fail($sformatf("only %0d reads checked", reads_checked));

        if (ready_rises != 3) fail($sformatf("ready rose %0d times, expected 3 (start and two resets)", ready_rises));
        if (cuts != 5 || reads_failed != 5)
            fail($sformatf("%0d reads cut and %0d failed, expected 5 (two of a cell never written, three by the offset)",
                           cuts, reads_failed));
        if ($test$plusargs("expect_done_after_fall") && done_after_fall == 0)
            fail($sformatf("no read ended on DONE after the clock's fall (latest DONE %0.3f ns after the rise)", latest_done));

        $display("sequencer_tb %s: slowest read: DOUT %0.3f ns after the clock rise, latest DONE %0.3f ns after it",
                 label, slowest_dout, latest_done);
        $display("sequencer_tb %s: %0d phase checks, %0d reads checked, %0d reads failed, %0d ready rises, %0d reads cut, %0d reads ended on DONE after the fall, %0d failures, %0d unknown outputs",
                 label, checks, reads_checked, reads_failed, ready_rises, cuts, done_after_fall, failures, unknowns);
        if (failures != 0) $fatal(1, "sequencer_tb %s: FAIL", label);
        $display("sequencer_tb %s: PASS", label);
        $finish;
    end

    initial begin
        #(2000 * PERIOD);
        $fatal(1, "sequencer_tb %s: timeout", label);
    end

endmodule
