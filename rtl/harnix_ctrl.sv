// harnix_ctrl: release-1 controller of the Harnix deskew DLL.
//
// Bang-bang up/down counter on the 6-bit fine code with a carry into the
// one-hot 32-tap coarse code: make-before-break tap changes and hysteresis
// (architecture, "Update timing" and "Logic"; design review DR1, DR2, DR3).
//
// Clock: clk = clk_lgc, the received reference divided by 8 (62.5-100 MHz).
// One update = one clk cycle; the codes change at the clk rising edge.
//
// sign: 1 = the spine end is late, step the delay DOWN; 0 = early, step UP.
//   Read directly at each rising edge (zero whole updates of latency, DR1):
//   the analog side retimes it on rx and holds it stable >= 2 T before the
//   edge, so the logic adds no synchroniser stage of its own.
//
// rst_n: asynchronous assert, synchronous release (two-flop synchroniser).
//   While reset is on, sel = onehot(preset_tap) and fine = preset_fine, from
//   the moment rst_n falls (combinational select, no clock needed). After
//   rst_n rises the codes stay at the presets for two more updates (the
//   synchroniser), then step once per update.
//
// Carry (fine span >= 1.25 coarse steps, C = carry_c fine codes a step):
//   fine 63, UP   : sel <- {k, k+1} (make), fine unchanged;
//                   next update: sel <- {k+1} (break), fine <- 63 - C.
//   fine 0,  DOWN : sel <- {k-1, k} (make), fine <- C in the same update
//                   (the OR of taps takes its rising edge from the earlier
//                   tap, so the delay drops by one step at the make);
//                   next update: sel <- {k-1} (break), fine stays.
//   The sign is not read in the break update (the carry always completes).
//   No carry below tap 0 or above tap 31: the codes saturate and `rail`
//   is high for each update that asked to step past an end.
//   carry_c must lie in 1..62 for the hysteresis to hold (0 or 63 gives a
//   carry that lands on the far end of the fine range).
//
// strobe: high for the first half of every update, during reset too: it is
//   clk itself (release 1 loads the code register every update). The codes
//   change one clock-to-output after its rising edge; the analog side
//   retimes it by two TSPC stages on the line's output (DR2) and loads the
//   code register on its rising edge, 2-3 T later, when the codes are settled.
//
// sel is never empty and holds one bit, or two adjacent bits during a make
// (DR3). Synthesisable; no initial blocks.

module harnix_ctrl (
    input  logic        clk,          // clk_lgc, fin/8
    input  logic        rst_n,        // asynchronous reset, active low
    input  logic        sign,         // 1: late, step down; 0: early, step up
    input  logic [4:0]  preset_tap,   // coarse tap loaded by reset
    input  logic [5:0]  preset_fine,  // fine code loaded by reset
    input  logic [5:0]  carry_c,      // C: one coarse step in fine codes
    output logic [31:0] sel,          // coarse taps, one-hot or two adjacent
    output logic [5:0]  fine,         // fine code
    output logic        strobe,       // code load strobe, first half-update
    output logic        rail          // last update asked past tap 0 or 31
);

    localparam logic [5:0] FINE_MAX = 6'd63;
    localparam logic [4:0] TAP_MAX  = 5'd31;

    typedef enum logic [1:0] {
        TRACK   = 2'd0,   // one tap selected, fine code tracking
        MAKE_UP = 2'd1,   // taps {k, k+1}: break to k+1 next update
        MAKE_DN = 2'd2    // taps {k-1, k}: break to k-1 next update
    } carry_t;

    // Reset release synchroniser: run goes low with rst_n at once and high
    // on the second rising edge after rst_n rises.
    logic [1:0] rst_sync;
    logic       run;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    assign run = rst_sync[1];

    // Code state. Loaded from the presets at every edge while run is low,
    // so it holds the presets when counting starts; no asynchronous load of
    // a variable value is needed.
    logic [4:0] tap_q;    // k: the tap that is kept after a make
    logic [5:0] fine_q;
    carry_t     carry_q;
    logic       rail_q;

    logic up;
    assign up = ~sign;

    always_ff @(posedge clk) begin
        if (!run) begin
            tap_q   <= preset_tap;
            fine_q  <= preset_fine;
            carry_q <= TRACK;
            rail_q  <= 1'b0;
        end else begin
            rail_q <= 1'b0;
            unique case (carry_q)
                MAKE_UP: begin                       // break: k+1, fine 63 - C
                    tap_q   <= tap_q + 5'd1;
                    fine_q  <= FINE_MAX - carry_c;
                    carry_q <= TRACK;
                end
                MAKE_DN: begin                       // break: k-1, fine stays C
                    tap_q   <= tap_q - 5'd1;
                    carry_q <= TRACK;
                end
                default: begin                       // TRACK
                    if (up) begin
                        if (fine_q != FINE_MAX)      fine_q  <= fine_q + 6'd1;
                        else if (tap_q != TAP_MAX)   carry_q <= MAKE_UP;
                        else                         rail_q  <= 1'b1;
                    end else begin
                        if (fine_q != 6'd0)          fine_q  <= fine_q - 6'd1;
                        else if (tap_q != 5'd0) begin
                            carry_q <= MAKE_DN;
                            fine_q  <= carry_c;      // same update as the make
                        end
                        else                         rail_q  <= 1'b1;
                    end
                end
            endcase
        end
    end

    // Tap decode: the kept tap, plus its neighbour during a make. While run
    // is low the presets drive the outputs directly, so the codes are right
    // from the moment rst_n falls, before any clock edge.
    logic [31:0] sel_track;
    always_comb begin
        sel_track = 32'd1 << tap_q;
        if (carry_q == MAKE_UP) sel_track = sel_track | (sel_track << 1);
        if (carry_q == MAKE_DN) sel_track = sel_track | (sel_track >> 1);
    end

    assign sel    = run ? sel_track : (32'd1 << preset_tap);
    assign fine   = run ? fine_q    : preset_fine;
    assign rail   = run & rail_q;
    assign strobe = clk;

endmodule
