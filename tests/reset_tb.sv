// Reset test of the column model with the sequencer as RTL or gate netlist: any unknown output fails.
`timescale 1ns/1ps

// The column model (rtl/column_model.sv) runs with the parameters of +column_params=FILE. Every state and input
// starts unknown; reset is asserted while the clock is still unknown, held while the requests are unknown or random,
// released, and asserted again in the middle of random traffic. From each assertion on, the sequencer's outputs and
// the model's ready and late are sampled every half nanosecond; each bit found x or z counts.
module reset_tb;

    localparam real PERIOD      = 10.0;
    localparam real HOLD        = 0.3;
    localparam real SAMPLE_STEP = 0.5;
    localparam int  MAX_REPORTS = 20;
    localparam int  WAKE_RISES  = 7;   // as in rtl/sequencer.sv: ready at the fall after rise WAKE_RISES + 2

    // Inputs: unknown until driven
    logic       clk;
    logic       rst_n;
    logic       en;
    logic       we;
    logic [3:0] row;
    logic [1:0] col;
    logic       din;
    logic [1:0] tap = 2'b01;   // the shipped tap (benches/tap.inc)
    wire        dout;
    wire        ready;
    wire        late;

    column_model dut (.*);

    // Counted: every sequencer output, and the model's ready and late. DOUT is data and, as in any SRAM, unknown
    // until the first read, so it is left out.
    wire [30:0] sequencer_outputs = {dut.sequencer.wl, dut.sequencer.pre_n, dut.sequencer.csel, dut.sequencer.csel_n,
                                     dut.sequencer.conv_en, dut.sequencer.sae_go, dut.sequencer.wd, dut.sequencer.wdb,
                                     dut.sequencer.ready, dut.sequencer.late};
    wire [1:0]  model_outputs = {ready, late};

    string label = "rtl";
    bit    sampling = 1'b0;
    int    samples = 0;
    int    unknown_outputs = 0;
    int    reports = 0;

    function automatic int unknown_bits(input logic [31:0] value, input int width);
        int count = 0;
        for (int index = 0; index < width; index++) if ($isunknown(value[index])) count++;
        return count;
    endfunction

    // Samples off the edges: the clock and the requests change on whole tenths of a nanosecond.
    initial begin
        #(SAMPLE_STEP / 2);
        forever begin
            if (sampling) begin
                int found;
                samples++;
                found = unknown_bits(sequencer_outputs, 31) + unknown_bits(model_outputs, 2);
                unknown_outputs += found;
                if (found != 0 && reports++ < MAX_REPORTS)
                    $display("UNKNOWN at %0.3f ns: wl %b pre_n %b csel %b csel_n %b conv_en %b sae_go %b wd %b wdb %b ready %b late %b; model ready %b late %b",
                             $realtime, dut.sequencer.wl, dut.sequencer.pre_n, dut.sequencer.csel, dut.sequencer.csel_n,
                             dut.sequencer.conv_en, dut.sequencer.sae_go, dut.sequencer.wd, dut.sequencer.wdb,
                             dut.sequencer.ready, dut.sequencer.late, ready, late);
            end
            #(SAMPLE_STEP);
        end
    end

    // Activity after each release, so that a test stuck in reset cannot pass
    int ready_rises = 0;
    int accesses = 0;

    always @(posedge ready) ready_rises++;
    always @(posedge dut.sequencer.pre_n) accesses++;

    task automatic requests_unknown();
        {en, we, row, col, din} = 'x;
    endtask

    task automatic requests_random();
        {en, we, row, col, din} = $urandom;
    endtask

    // Requests change after each clock edge: unknown or random in reset, random out of it.
    task automatic cycles(input int count, input bit in_reset);
        repeat (2 * count) begin
            @(clk);
            #(HOLD);
            if (in_reset && $urandom_range(1, 0)) requests_unknown();
            else                                  requests_random();
        end
    endtask

    // Release with the clock low, as the chip does
    task automatic release_reset();
        @(negedge clk);
        #1.0;
        rst_n = 1'b1;
    endtask

    initial begin
        void'($value$plusargs("label=%s", label));

        // Power-up: clock, reset and requests unknown, then reset with the clock still unknown
        #(2 * PERIOD);
        rst_n = 1'b0;
        sampling = 1'b1;
        #(PERIOD);
        clk = 1'b0;
        fork
            forever #(PERIOD / 2) clk = ~clk;
        join_none
        cycles(5, 1'b1);
        release_reset();
        cycles(WAKE_RISES + 30, 1'b0);

        // Reset in an access phase, during random traffic
        @(posedge clk);
        #2.0;
        rst_n = 1'b0;
        cycles(4, 1'b1);
        release_reset();
        cycles(WAKE_RISES + 10, 1'b0);
        sampling = 1'b0;

        if (ready_rises != 2 || accesses < 10)
            $fatal(1, "reset_tb %s: ready rose %0d times (expected 2) and %0d accesses ran: the test did not run",
                   label, ready_rises, accesses);
        $display("reset_tb %s: %0d samples of 33 outputs, %0d unknown outputs", label, samples, unknown_outputs);
        if (unknown_outputs != 0) $fatal(1, "reset_tb %s: FAIL", label);
        $display("reset_tb %s: PASS", label);
        $finish;
    end

    initial begin
        #(200 * PERIOD);
        $fatal(1, "reset_tb %s: timeout", label);
    end

endmodule
