// Model edge bench: one read of row 9, column 0 by the column model's analog part (module column_analog), driven
// directly at the times of a transistor read of benches/model_edge.py, with the test current as an offset against
// the value read (+offset_ua, which column_analog reads itself). The cell is first written through the model's write
// path; the read's times are those of the transistor run, READ_BASE later. Prints one line,
// "edge VALUE DOUT SAE_NS DECISION_NS": DOUT at the end of the run (0, 1 or x), SAE's rise and the time from it to
// the latch's decision (ns), '-' where the latch did not decide while SAE was high.
`timescale 1ns/1ps

module model_edge_tb;

    localparam int      ROW = 9;
    localparam int      COLUMN = 0;
    localparam realtime WRITE_AT = 1.0;
    localparam realtime WRITE_HOLD = 4.0;
    localparam realtime READ_BASE = 20.0;

    logic [15:0] wl = '0;
    logic        pre_n = 1'b0;
    logic [3:0]  csel = '0;
    logic        conv_en = 1'b0;
    logic        sae_go = 1'b0;
    logic        wd = 1'b0;
    logic        wdb = 1'b0;
    logic [1:0]  tap;
    wire         wl_far, sense_done, dout;

    column_analog dut (.*);

    realtime sae_rise = -1.0;
    realtime decided_at = -1.0;

    always @(posedge dut.sae) sae_rise = $realtime;
    always @(posedge dut.decided) decided_at = $realtime;

    initial begin : run
        int  value, tap_value;
        real wl_ns, sae_go_ns, sae_go_fall_ns, stop_ns;

        if (!$value$plusargs("value=%d", value) || (value != 0 && value != 1)) $fatal(1, "model_edge_tb: no +value=0|1");
        if (!$value$plusargs("tap=%d", tap_value)) $fatal(1, "model_edge_tb: no +tap=N");
        if (!$value$plusargs("wl_ns=%f", wl_ns)) $fatal(1, "model_edge_tb: no +wl_ns=T");
        if (!$value$plusargs("sae_go_ns=%f", sae_go_ns)) $fatal(1, "model_edge_tb: no +sae_go_ns=T");
        if (!$value$plusargs("sae_go_fall_ns=%f", sae_go_fall_ns)) $fatal(1, "model_edge_tb: no +sae_go_fall_ns=T");
        if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "model_edge_tb: no +stop_ns=T");
        if (!(wl_ns < sae_go_ns && sae_go_ns < sae_go_fall_ns && sae_go_fall_ns < stop_ns))
            $fatal(1, "model_edge_tb: the times must follow WL < sae_go < its fall < the end");
        tap = tap_value[1:0];

        // the column selected and the conveyors on; the cell written through the model's write path
        #(WRITE_AT);
        conv_en = 1'b1;
        csel[COLUMN] = 1'b1;
        wd = (value == 0);
        wdb = (value == 1);
        wl[ROW] = 1'b1;
        #(WRITE_HOLD);
        wl[ROW] = 1'b0;
        #(WRITE_HOLD);
        wd = 1'b0;
        wdb = 1'b0;
        pre_n = 1'b1;
        if (dut.cells[ROW][COLUMN] !== value[0]) $fatal(1, "model_edge_tb: the write left %b", dut.cells[ROW][COLUMN]);
        if ($realtime + dut.t_clk_wl > READ_BASE + wl_ns || dut.t_sense > sae_go_ns)
            $fatal(1, "model_edge_tb: the read starts before the write has ended");

        if (sae_go_fall_ns - dut.t_cut <= sae_go_ns - dut.t_sense)
            $fatal(1, "model_edge_tb: sae_go's window is shorter than the model's cut delay");

        // the read: WL's 50 % point and sae_go at the chain's input at the transistor run's times. column_analog takes
        // sae_go as the sequencer's RTL gives it: its rise reaches the chain t_sense later, and a fall while sense_done
        // is low (a cut) t_cut later, so sae_go falls t_cut early unless sense_done is high by then.
        fork
            begin #(READ_BASE + wl_ns - dut.t_clk_wl - $realtime) wl[ROW] = 1'b1; end
            begin #(READ_BASE + sae_go_ns - dut.t_sense - $realtime) sae_go = 1'b1; end
            begin
                #(READ_BASE + sae_go_fall_ns - dut.t_cut - $realtime);
                if (sense_done === 1'b1) #(dut.t_cut);
                sae_go = 1'b0;
            end
        join
        #(READ_BASE + stop_ns - $realtime);

        if (sae_rise < 0.0)
            $fatal(1, "model_edge_tb: SAE did not rise");
        if (decided_at > sae_rise)
            $display("edge %0d %b %.4f %.4f", value, dout, sae_rise - READ_BASE, decided_at - sae_rise);
        else
            $display("edge %0d %b %.4f -", value, dout, sae_rise - READ_BASE);
        $display("model_edge_tb: done");
        $finish;
    end

endmodule
