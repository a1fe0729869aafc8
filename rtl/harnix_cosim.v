// harnix_cosim: d_cosim wrapper of harnix_ctrl for ngspice (Verilator).
//
// Build (rtl/logic.mk, target logic-model, in build/cosim):
//   ngspice vlnggen ../../rtl/harnix_cosim.v ../../rtl/harnix_ctrl.sv
// gives build/cosim/harnix_cosim.so. vlnggen lists the Verilated model's
// ports in its own order, not in declaration order, so the wrapper has one
// input vector and as few output vectors as the shim allows (below). This
// file holds SystemVerilog but keeps a .v name: vlnggen names the library
// after the first *.v source.
//
// Outputs: two vectors, in the order vlnggen gives them. The shim that
// ngspice compiles into the model tests output bit i with an int shift
// (1 << i): for a vector wider than 32 bits (a 64-bit port) bits 31 and up
// read wrong (doc/notes/logic.md), so the 40 output bits cannot be one
// vector. The Verilated header lists ports by width class first (8-bit,
// then 32-bit), then by declaration; here `aux` (8 bits) is declared before `sel`
// (32 bits) and sorts before it by name too, so every rule gives the same
// order: aux, then sel. The d_out list of the d_cosim instance is one list
// of 40 nodes, aux first. benches/blocks/logic_cosim_smoke.sp checks it.
//
// In a d_cosim node list each vector is MSB first (the first node is the
// MSB). din[19:0], 20 nodes, in this order:
//   din[19]     clk          clk_lgc = fin/8
//   din[18]     rst_n        asynchronous reset, active low
//   din[17]     sign         1 = spine end late (step down), 0 = early (up)
//   din[16:12]  preset_tap   [4:0]
//   din[11:6]   preset_fine  [5:0]
//   din[5:0]    carry_c      [5:0]
// d_out, 40 nodes, in this order:
//   aux[7]      strobe       code load strobe, first half of each update
//   aux[6]      rail         the last update asked past tap 0 or 31
//   aux[5:0]    fine[5:0]
//   sel[31:0]   coarse taps, sel[31] first
//
// Example (`delay` is the logic's modelled clock-to-output; XSPICE's 1 ns
// default is never left in place):
//   actl [clk rstn sign pt4 .. pt0 pf5 .. pf0 c5 .. c0]
//   +    [stb rail f5 .. f0 sel31 .. sel0] cosim
//   .model cosim d_cosim simulation="build/cosim/harnix_cosim.so" delay=500p
//
// The Verilated model is two-state: until the first clk edge after power-up the
// model's flops read 0, which holds it in reset (run = 0), as rst_n would.

module harnix_cosim (
    input  [19:0] din,
    output [7:0]  aux,
    output [31:0] sel
);

    harnix_ctrl u_ctrl (
        .clk         (din[19]),
        .rst_n       (din[18]),
        .sign        (din[17]),
        .preset_tap  (din[16:12]),
        .preset_fine (din[11:6]),
        .carry_c     (din[5:0]),
        .sel         (sel),
        .fine        (aux[5:0]),
        .strobe      (aux[7]),
        .rail        (aux[6])
    );

endmodule
