// harnix_cosim: d_cosim wrapper of harnix_ctrl for ngspice (Verilator), the
// logic of the lock and monitor benches.
//
// Build (rtl/logic.mk, target logic-model, in build/cosim):
//   ngspice vlnggen ../../rtl/harnix_cosim.v ../../rtl/harnix_ctrl.sv
// gives build/cosim/harnix_cosim.so. This file holds SystemVerilog but keeps
// a .v name: vlnggen names the library after the first *.v source.
//
// Ports: one input vector `din` (32 bits) and two output vectors, because
// the shim that ngspice compiles into the model tests output bit i with an
// int shift (1 << i) and a vector wider than 32 bits reads wrong
// (doc/notes/logic.md): `aux` (6 bits) and `codes` (27 bits), 33 output
// bits. vlnggen lists the Verilated ports by width class first (8-bit, then
// 32-bit), then by declaration; `aux` is also declared first and sorts first
// by name, so every rule gives the same order: aux, then codes. The d_out
// list of the d_cosim instance is ONE list of 33 nodes, aux first.
// benches/blocks/logic_cosim_smoke.sp checks this order.
//
// In a d_cosim node list each vector is MSB first (the first node is the MSB).
//
// din, 32 nodes, in this order:
//   din[31]     clk          clk_lgc = fin/8
//   din[30]     rst_n        asynchronous reset, active low
//   din[29]     sign         SA1: 1 = spine end late (step down), 0 = early
//   din[28]     mon_sign     SA2: 1 = V_hold above vmon
//   din[27]     alive        retimed toggle of the line's output, one an update
//   din[26]     mon_req      rising: start the monitor (taken while locked)
//   din[25]     t_preset     test mode a: after the trim, track from the preset
//   din[24]     t_offset     test mode b: add trim_ofs to the trim result
//   din[23:19]  preset_tap   [4:0]  (test mode a)
//   din[18:13]  preset_fine  [5:0]  (test mode a)
//   din[12:7]   carry_c      [5:0]  C; 0 leaves the register's reset value 30
//   din[6:1]    trim_ofs     [5:0]  signed, in units of 4 trim codes: -128..124
//                            (test mode b; the bench places the limit cycle
//                            up to a coarse step away, about 90 codes at tt)
//   din[0]      fast         CTRL.fast: settle of 1 update instead of 8
// d_out, 33 nodes, in this order:
//   aux[5]      strobe       code load strobe, first half of each update
//   aux[4]      trim         detector in trim mode
//   aux[3]      pol          0 rising, 1 falling
//   aux[2]      lock
//   aux[1]      lol
//   aux[0]      wd_pre       watchdog preset of the code register
//   codes[26:22] tap[4:0]
//   codes[21:16] fine[5:0]
//   codes[15:8]  trim_code[7:0]
//   codes[7:0]   mon_code[7:0]
//
// Example (`delay` is the logic's modelled clock-to-output; XSPICE's 1 ns
// default is never left in place):
//   actl [clk rstn sign msign alive mreq tpre tofs pt4 .. pt0 pf5 .. pf0
//   +     c5 .. c0 o5 .. o0 fast]
//   +    [stb trim pol lock lol wdpre t4 .. t0 f5 .. f0 tc7 .. tc0 mc7 .. mc0] cosim
//   .model cosim d_cosim simulation="build/cosim/harnix_cosim.so" delay=500p
//
// Configuration (a bench aid, here only, never in harnix_ctrl): the bench
// holds the configuration inputs constant; after rst_n rises the wrapper
// writes them through the register write port on the first five clk edges.
// The preset codes and CTRL go first, while harnix_ctrl is still in IDLE
// (its reset release takes two edges, and the first write stops it); C and
// the trim offset follow during the settle, long before the tracking and
// the end of the trim that use them:
//   edge 1  CTRL    start = 0, test modes, fast, retrim and watchdog enabled
//   edge 2  PRESET  preset_tap, preset_fine
//   edge 3  CTRL    start = 1: the sequencer leaves IDLE at edge 4
//   edge 4  CARRY   carry_c (skipped when 0)
//   edge 5  TRIMOFS trim_ofs, sign-extended
// Afterwards a rising mon_req (sampled at clk) writes CTRL with mon_start.
// So the sequence starts 3 updates after the reset release (whole-loop
// updates are the benches' dearest resource: benches notes, "Cost"); the
// settle (8 updates, 1 with fast) and the rising trim (8 updates) follow,
// then the search, or tracking from the preset codes in test mode a:
// tracking from the preset starts at edge 20 (edge 13 with fast).
//
// The Verilated model is two-state: until the first clk edge after power-up
// the flops read 0; hold rst_n low over at least one clk edge.

module harnix_cosim (
    input  [31:0] din,
    output [5:0]  aux,
    output [26:0] codes
);

    wire       clk   = din[31];
    wire       rst_n = din[30];
    wire       t_pre = din[25];
    wire       t_ofs = din[24];
    wire       fast  = din[0];

    reg  [2:0]  wstep;          // configuration writes done
    reg         mreq_q;
    reg         wr_en;
    reg  [3:0]  wr_addr;
    reg  [15:0] wr_data;

    wire [15:0] ctrl_word = {9'd0, fast, 1'b1, t_ofs, t_pre, 1'b1, 1'b0, 1'b0};

    // the write port is registered here and sampled by harnix_ctrl at the
    // next edge: the write of step n lands at edge n + 1
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wstep   <= 3'd0;
            mreq_q  <= 1'b0;
            wr_en   <= 1'b1;                      // edge 1: CTRL, start = 0
            wr_addr <= 4'd0;
            wr_data <= ctrl_word;
        end else begin
            mreq_q <= din[26];
            wr_en  <= 1'b0;
            if (wstep != 3'd5) wstep <= wstep + 3'd1;
            case (wstep)
                3'd0: begin wr_en <= 1'b1; wr_addr <= 4'd4; wr_data <= {5'd0, din[18:13], din[23:19]}; end
                3'd1: begin wr_en <= 1'b1; wr_addr <= 4'd0; wr_data <= ctrl_word | 16'd1; end
                3'd2: begin wr_en <= (din[12:7] != 6'd0); wr_addr <= 4'd3; wr_data <= {10'd0, din[12:7]}; end
                3'd3: begin wr_en <= 1'b1; wr_addr <= 4'd5; wr_data <= {8'd0, din[6:1], 2'b00}; end
                default: begin
                    if (din[26] && !mreq_q) begin
                        wr_en <= 1'b1; wr_addr <= 4'd0; wr_data <= ctrl_word | 16'd3;
                    end
                end
            endcase
        end
    end

    wire [15:0] rd_unused;

    harnix_ctrl u_ctrl (
        .clk       (clk),
        .rst_n     (rst_n),
        .sign      (din[29]),
        .mon_sign  (din[28]),
        .alive     (din[27]),
        .wr_en     (wr_en),
        .wr_addr   (wr_addr),
        .wr_data   (wr_data),
        .rd_addr   (4'd0),
        .rd_data   (rd_unused),
        .tap       (codes[26:22]),
        .fine      (codes[21:16]),
        .strobe    (aux[5]),
        .trim      (aux[4]),
        .pol       (aux[3]),
        .trim_code (codes[15:8]),
        .mon_code  (codes[7:0]),
        .lock      (aux[2]),
        .lol       (aux[1]),
        .wd_pre    (aux[0])
    );

endmodule
