// Read bench's sequence on the column model: each expected read's value and its time from WL to DOUT.
`timescale 1ns/1ps

module model_tb;

    localparam real PERIOD = 10.0;
    localparam real FIRST_RISE = 2.0;
    localparam real RESET_RELEASE = 5.05;
    localparam real SETUP = 4.0;
    localparam real SAMPLE_BEFORE_RISE = 0.2;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       we = 1'b0;
    logic [3:0] row = '0;
    logic [1:0] col = '0;
    logic       din = 1'b0;
    logic [1:0] tap;
    wire        dout, ready, late;

    column_model dut (.*);

    initial begin
        #(FIRST_RISE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial #(RESET_RELEASE) rst_n = 1'b1;

    realtime dout_change = 0.0;

    always @(dout) dout_change = $realtime;

    // Sequence: one line a cycle from cycle 0, "EN WE ROW COLUMN DATA EXPECT", EXPECT 0, 1 or - (no read expected)
    typedef struct packed {
        logic        en, we, din;
        logic [3:0]  row;
        logic [1:0]  col;
        logic [1:0]  expect_value;   // 0, 1, or 2: none
    } cycle_t;

    localparam int MAX_CYCLES = 1024;

    cycle_t cycles [MAX_CYCLES];
    int     cycle_count = 0;

    initial begin : run
        string path, line, expect_word;
        int    handle, tap_value, fields;
        int    en_value, we_value, row_value, col_value, din_value;
        cycle_t entry;

        if (!$value$plusargs("sequence=%s", path)) $fatal(1, "model_tb: no +sequence=FILE");
        if (!$value$plusargs("tap=%d", tap_value)) $fatal(1, "model_tb: no +tap=N");
        tap = tap_value[1:0];
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "model_tb: cannot open %s", path);
        while ($fgets(line, handle)) begin
            if (line.len() < 2 || line[0] == "#") continue;
            fields = $sscanf(line, "%d %d %d %d %d %s", en_value, we_value, row_value, col_value, din_value, expect_word);
            if (fields != 6) $fatal(1, "model_tb: garbled line %s", line);
            entry.en = en_value[0];
            entry.we = we_value[0];
            entry.row = row_value[3:0];
            entry.col = col_value[1:0];
            entry.din = din_value[0];
            if (expect_word != "-" && expect_word != "0" && expect_word != "1")
                $fatal(1, "model_tb: garbled expectation in %s", line);
            entry.expect_value = expect_word == "-" ? 2'd2 : expect_word == "1" ? 2'd1 : 2'd0;
            if (cycle_count == MAX_CYCLES) $fatal(1, "model_tb: more than %0d cycles", MAX_CYCLES);
            cycles[cycle_count] = entry;
            cycle_count++;
        end
        $fclose(handle);
        if (cycle_count == 0) $fatal(1, "model_tb: empty sequence");

        // requests change SETUP before their rise
        for (int cycle = 0; cycle < cycle_count; cycle++) begin
            realtime rise;
            rise = FIRST_RISE + cycle * PERIOD;
            if ($realtime < rise - SETUP) #(rise - SETUP - $realtime);
            entry = cycles[cycle];
            en  = entry.en;
            we  = entry.we;
            row = entry.row;
            col = entry.col;
            din = entry.din;
        end
    end

    // each read is checked just before the next rise
    initial begin : check
        cycle_t  entry;
        realtime rise;

        wait (cycle_count > 0);
        for (int cycle = 0; cycle < cycle_count; cycle++) begin
            entry = cycles[cycle];
            rise = FIRST_RISE + cycle * PERIOD;
            #(rise + PERIOD - SAMPLE_BEFORE_RISE - $realtime);
            if (entry.expect_value != 2'd2) check_read(cycle, rise, entry.row, entry.expect_value);
        end
        $display("model_tb: done");
        $finish;
    end

    // "read CYCLE EXPECTED GOT ACCESS_NS CLOCK_TO_DOUT_NS", times "-" when DOUT did not change in the cycle
    task automatic check_read(input int cycle, input realtime rise, input logic [3:0] read_row, input logic [1:0] expected);
        realtime wordline_rise;
        logic    got;
        got = dout;
        wordline_rise = dut.column.wordline_rise[read_row];
        if (dout_change > rise && wordline_rise > rise && wordline_rise < dout_change)
            $display("read %0d %0d %b %.4f %.4f", cycle, expected, got, dout_change - wordline_rise, dout_change - rise);
        else
            $display("read %0d %0d %b - -", cycle, expected, got);
    endtask

endmodule
