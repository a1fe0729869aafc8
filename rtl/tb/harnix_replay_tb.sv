// harnix_replay_tb: a transistor start-up trace through the RTL

`timescale 1ns / 1ps

module harnix_replay_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        sign = 1'b0;
    logic        alive = 1'b0;
    wire  [5:0]  aux;
    wire  [26:0] codes;

    // test mode a off, C and the offset left at reset, fast settle: the
    // configuration of `lock.tcl -mode startup -start logic`
    wire [31:0] din = {clk, rst_n, sign, 1'b0, alive, 1'b0, 1'b0, 1'b0,
                       5'd1, 6'd32, 6'd0, 6'd0, 1'b1};

    harnix_cosim dut (.din(din), .aux(aux), .codes(codes));

    initial begin : replay
        int fh, n, edge_n, r, s, a, tp, fn, tc, tr, lk, mismatches, rows, code;
        real tns;
        string path, line;
        if (!$value$plusargs("trace=%s", path)) begin
            $display("replay: no +trace=FILE");
            $finish;
        end
        fh = $fopen(path, "r");
        if (fh == 0) begin
            $display("replay: cannot open %s", path);
            $finish;
        end
        mismatches = 0; rows = 0;

        // one row an edge: inputs before it, outputs after it
        while (!$feof(fh)) begin
            code = $fgets(line, fh);
            n = 0;
            if (code > 1 && line.substr(0, 0) != "#")
                n = $sscanf(line, "%d %f %d %d %d %d %d %d %d %d", edge_n, tns, r, s, a, tp, fn, tc, tr, lk);
            if (n == 10) begin
                rst_n = r[0]; sign = s[0]; alive = a[0];
                #4 clk = 1'b1;
                #1;
                if (int'(codes[26:22]) != tp || int'(codes[21:16]) != fn || int'(codes[15:8]) != tc
                    || int'(aux[4]) != tr || int'(aux[2]) != lk) begin
                    mismatches++;
                    if (mismatches <= 10)
                        $display("replay: edge %0d: RTL tap %0d fine %0d trim code %0d trim %0d lock %0d, trace %0d %0d %0d %0d %0d",
                                 edge_n, codes[26:22], codes[21:16], codes[15:8], aux[4], aux[2], tp, fn, tc, tr, lk);
                end
                #4 clk = 1'b0;
                rows++;
            end
        end

        // registers after the last edge
        $display("rows = %0d", rows);
        $display("mismatches = %0d", mismatches);
        $display("state = %0d", dut.u_ctrl.st);
        $display("c_below = %0d", dut.u_ctrl.c_b1);
        $display("c_below_measured = %0d", dut.u_ctrl.v_b1);
        $display("c_above = %0d", dut.u_ctrl.c_a1);
        $display("c_above_measured = %0d", dut.u_ctrl.v_a1);
        $display("c_unmeasured = %0d", dut.u_ctrl.r_cunmeas);
        $display("search_fail = %0d", dut.u_ctrl.r_sfail);
        $display("trim_railed = %0d", dut.u_ctrl.r_trail);
        $display("trim_after = %0d", dut.u_ctrl.r_trim_after);
        $finish;
    end

endmodule
