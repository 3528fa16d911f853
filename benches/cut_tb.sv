// Column model driven by a file of timed pin changes, printing DOUT and the outputs at given times (cut bench, tests).
`timescale 1ns/1ps

module cut_tb;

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

    realtime last = 0.0;

    function automatic string bit_text(input logic value);
        return value === 1'b1 ? "1" : value === 1'b0 ? "0" : "x";
    endfunction

    // Events, one a line in time order: "TIME_NS PIN VALUE" (pins clk, rst_n, en, we, din, row0-3, col0-1, tap0-1;
    // value 0, 1, x or z), "sample TIME_NS NAME", which prints "sample NAME DOUT", or "state TIME_NS NAME", which
    // prints "state NAME" and DOUT, READY, LATE, precharge and the wordlines (0, 1, or x for any unknown bit).
    initial begin : run
        string path, line, word, pin, text;
        int    handle, tap_value;
        real   at;
        logic  value;

        if (!$value$plusargs("events=%s", path)) $fatal(1, "cut_tb: no +events=FILE");
        if (!$value$plusargs("tap=%d", tap_value)) $fatal(1, "cut_tb: no +tap=N");
        tap = tap_value[1:0];
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "cut_tb: cannot open %s", path);
        while ($fgets(line, handle)) begin
            if (line.len() < 2 || line[0] == "#") continue;
            if ($sscanf(line, "sample %f %s", at, word) == 2 || $sscanf(line, "state %f %s", at, word) == 2) begin
                if (at < last) $fatal(1, "cut_tb: events out of order at %s", line);
                #(at - $realtime);
                last = at;
                if (line.substr(0, 5) == "sample")
                    $display("sample %s %s", word, bit_text(dout));
                else
                    $display("state %s dout %s ready %s late %s pre_n %s wl %s", word, bit_text(dout), bit_text(ready),
                             bit_text(late), bit_text(dut.pre_n), $isunknown(dut.wl) ? "x" : |dut.wl ? "1" : "0");
                continue;
            end
            if ($sscanf(line, "%f %s %s", at, pin, text) != 3 || !(text == "0" || text == "1" || text == "x" || text == "z"))
                $fatal(1, "cut_tb: garbled line %s", line);
            value = text == "0" ? 1'b0 : text == "1" ? 1'b1 : text == "z" ? 1'bz : 1'bx;
            if (at < last) $fatal(1, "cut_tb: events out of order at %s", line);
            #(at - $realtime);
            last = at;
            if (pin == "clk")        clk = value;
            else if (pin == "rst_n") rst_n = value;
            else if (pin == "en")    en = value;
            else if (pin == "we")    we = value;
            else if (pin == "din")   din = value;
            else if (pin == "row0")  row[0] = value;
            else if (pin == "row1")  row[1] = value;
            else if (pin == "row2")  row[2] = value;
            else if (pin == "row3")  row[3] = value;
            else if (pin == "col0")  col[0] = value;
            else if (pin == "col1")  col[1] = value;
            else if (pin == "tap0")  tap[0] = value;
            else if (pin == "tap1")  tap[1] = value;
            else $fatal(1, "cut_tb: no pin %s", pin);
        end
        $fclose(handle);
        $display("cut_tb: done");
        $finish;
    end

endmodule
