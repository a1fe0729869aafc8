// harnix_cosim_tb: the d_cosim wrapper's bench aid (part of the logic bench,
// RTL only). Drives rtl/harnix_cosim.v through its one input vector, in the
// node order of its header, with a plain plant (a delay code against a
// target), and checks: the configuration written on the first five edges
// (test modes, preset, C, signed offset; read back through harnix_ctrl's
// read port), the sequence starting at edge 4, tracking from the preset at
// edge 20, the outputs in the order of the header (against harnix_ctrl's own
// ports), and a rising mon_req starting the monitor while locked (lock low
// until relocked). Prints `checks` and `failures`.

`timescale 1ns / 1ps

module harnix_cosim_tb;

    logic clk = 1'b0, rst_n = 1'b0, sign = 1'b0, mon_sign = 1'b0, alive = 1'b0, mon_req = 1'b0;
    logic [4:0] ptap  = 5'd4;
    logic [5:0] pfine = 6'd10;
    logic [5:0] cc    = 6'd33;
    logic [5:0] ofs   = 6'b111010;                    // -6 units: -24 codes
    wire  [5:0]  aux;
    wire  [26:0] codes;

    harnix_cosim dut (
        .din({clk, rst_n, sign, mon_sign, alive, mon_req, 1'b1, 1'b1, ptap, pfine, cc, ofs, 1'b0}),
        .aux(aux), .codes(codes)
    );

    always #5 clk = ~clk;

    int checks = 0, failures = 0, edges = 0;
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 10) $display("FAIL wrapper, edge %0d: %s", edges, what);
        end
    endtask

    // plant: delay in fine codes tap*40 + fine against a target; trim and the
    // monitor's threshold against fixed codes
    int target = 4 * 40 + 14;
    always @(negedge clk) begin
        int d;
        d = int'(codes[26:22]) * 40 + int'(codes[21:16]);
        if (aux[4]) sign = codes[15:8] < 8'd100;      // trim: SA1 flips at 100
        else        sign = d > target;
        mon_sign = codes[7:0] < 8'd90;
        alive = !alive;
    end
    always @(posedge clk) if (rst_n) edges++;

    // the outputs against harnix_ctrl's own ports, every update
    always @(negedge clk) begin
        #1;
        check(aux === {dut.u_ctrl.strobe, dut.u_ctrl.trim, dut.u_ctrl.pol, dut.u_ctrl.lock,
                       dut.u_ctrl.lol, dut.u_ctrl.wd_pre}, "aux not in the header's order");
        check(codes === {dut.u_ctrl.tap, dut.u_ctrl.fine, dut.u_ctrl.trim_code, dut.u_ctrl.mon_code},
              "codes not in the header's order");
    end

    int n;
    bit low;
    initial begin
        #23 rst_n = 1'b1;                           // edge 1 at 25 ns
        wait (edges == 3); #2;
        check(dut.u_ctrl.r_tpre && dut.u_ctrl.r_tofs && dut.u_ctrl.r_ptap == 5'd4
              && dut.u_ctrl.r_pfine == 6'd10 && dut.u_ctrl.r_start && dut.u_ctrl.st == 4'd0,
              "test modes and preset not written by edge 3, or the sequence already started");
        wait (edges == 4); #2;
        check(dut.u_ctrl.st == 4'd1 && codes[26:22] == 5'd4 && codes[21:16] == 6'd10,
              "sequence not started at edge 4 with the preset codes");
        wait (edges == 5); #2;
        check(dut.u_ctrl.c_b1 == 6'd33 && dut.u_ctrl.c_a1 == 6'd33 && dut.u_ctrl.r_tofs_v == 8'he8,
              "C and the trim offset not written by edge 5");
        wait (edges == 20); #2;
        check(dut.u_ctrl.st == 4'd5 && codes[15:8] == 8'(99 - 24),
              $sformatf("not tracking at edge 20, or trim %0d not 99 - 24", codes[15:8]));
        n = 0;
        while (!aux[2] && n < 100) begin @(negedge clk); n++; end
        check(aux[2], "no lock");
        @(negedge clk); #3 mon_req = 1'b1;
        repeat (3) @(negedge clk);
        #2 check(dut.u_ctrl.st == 4'd6 && !aux[2], "mon_req did not start the monitor (lock low)");
        low = 1;
        n = 0;
        while (dut.u_ctrl.st != 4'd5 && n < 300) begin @(negedge clk); #2; if (aux[2]) low = 0; n++; end
        check(low && dut.u_ctrl.st == 4'd5, "monitor: lock high during it, or no return to tracking");
        n = 0;
        while (!aux[2] && n < 100) begin @(negedge clk); n++; end
        check(aux[2], "no relock after the monitor");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
