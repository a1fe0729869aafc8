// harnix_ctrl_tb: logic bench of the Harnix controller (row `logic`).
//
// Runs on the RTL (Verilator, --binary --timing) and on the Yosys netlist
// (Icarus, sky130_fd_sc_hd functional cell models): the same file, the same
// stimulus (a fixed-seed xorshift in the bench, not a simulator's random).
//
// Plant: the delay of the line and spine against a target,
//   tau = T0 + STEP * tap + LSB * fine,
// tap = the lowest selected tap (an OR of taps takes its rising edge from the
// earlier one), sign = (tau > target): 1 = late, step down.
// Latency 0: the sign read at edge n comes from the codes of edge n-1 (the
// codes on the outputs just before edge n). Latency 1: from edge n-2.
//
// A reference model of the specification runs beside the DUT and is compared
// at every update; named checks cover reset and presets, the tap code's shape
// (never empty, one bit or two adjacent, DR3), single steps, both carries
// with their fine jumps and hysteresis, lock (1 LSB limit cycle with
// alternating sign at latency 0, DR1), saturation at both ends and the
// strobe. Prints `checks = N` and `failures = N`; the latency-1 limit cycle is
// printed for DR1 and is not a check.
//
// Lengths are counts of updates; nothing depends on wall time.

`timescale 1ns / 1ps

module harnix_ctrl_tb;

    // ---------------------------------------------------------------- DUT
    localparam int TCLK = 10;            // ns, clk_lgc at 100 MHz

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        sign = 1'b0;
    logic [4:0]  preset_tap = 5'd1;
    logic [5:0]  preset_fine = 6'd32;
    logic [5:0]  carry_c = 6'd30;
    wire  [31:0] sel;
    wire  [5:0]  fine;
    wire         strobe;
    wire         rail;

    harnix_ctrl dut (
        .clk(clk), .rst_n(rst_n), .sign(sign),
        .preset_tap(preset_tap), .preset_fine(preset_fine), .carry_c(carry_c),
        .sel(sel), .fine(fine), .strobe(strobe), .rail(rail)
    );

    always #(TCLK / 2) clk = ~clk;       // rising edges at 5, 15, 25 ... ns

    // ------------------------------------------------------------- counts
    int checks = 0;
    int failures = 0;
    int updates = 0;

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("FAIL %0t ns update %0d: %s (sel=%h fine=%0d rail=%b)",
                         $time, updates, what, sel, fine, rail);
        end
    endtask

    // ---------------------------------------------- fixed-seed random source
    logic [31:0] rng = 32'h1234_5678;
    function automatic int rnd(input int n);   // 0 .. n-1
        rng = rng ^ (rng << 13);
        rng = rng ^ (rng >> 17);
        rng = rng ^ (rng << 5);
        return int'(rng % n);
    endfunction

    // ------------------------------------------------------------ helpers
    function automatic int lowest_tap(input logic [31:0] s);
        for (int i = 0; i < 32; i++) if (s[i]) return i;
        return -1;
    endfunction

    function automatic int ones(input logic [31:0] s);
        int n = 0;
        for (int i = 0; i < 32; i++) if (s[i]) n = n + 1;
        return n;
    endfunction

    // sel holds one bit, or two adjacent bits (DR3)
    function automatic bit sel_shape_ok(input logic [31:0] s);
        int lo;
        if ($isunknown(s)) return 1'b0;
        lo = lowest_tap(s);
        if (lo < 0) return 1'b0;
        if (ones(s) == 1) return 1'b1;
        return ones(s) == 2 && lo < 31 && s[lo + 1];
    endfunction

    // ------------------------------------------------------------- plant
    int  t0_fs    = 900_000;             // fixed delay tau0
    int  step_fs  = 90_000;              // coarse step
    int  lsb_fs   = 3_000;               // fine LSB
    int  target_fs = 1_250_000;          // one 800 MHz period
    int  latency  = 0;                   // 0 or 1 whole updates
    int  force_sign = -1;                // -1: plant; 0: UP; 1: DOWN
    bit  s_prev = 1'b0;                  // plant sign one update back

    function automatic bit plant_sign(input logic [31:0] s, input logic [5:0] f);
        int tau;
        tau = t0_fs + step_fs * lowest_tap(s) + lsb_fs * int'(f);
        return tau > target_fs;
    endfunction

    // -------------------------------------------------- reference model
    // State of the specification: kept tap k, fine f, make state, and the
    // number of edges since reset release (counting starts on the third).
    localparam int TRACK = 0, MAKE_UP = 1, MAKE_DN = 2;
    int  m_k = 1, m_f = 32, m_mode = TRACK, m_edges = 0;
    bit  m_rail = 1'b0;
    bit  m_in_reset = 1'b1;

    function automatic logic [31:0] m_sel();
        logic [31:0] s;
        if (m_in_reset || m_edges < 2) return 32'd1 << preset_tap;
        s = 32'd1 << m_k;
        if (m_mode == MAKE_UP) s = s | (32'd1 << (m_k + 1));
        if (m_mode == MAKE_DN) s = s | (32'd1 << (m_k - 1));
        return s;
    endfunction

    function automatic int m_fine();
        if (m_in_reset || m_edges < 2) return int'(preset_fine);
        return m_f;
    endfunction

    always @(negedge rst_n) begin
        m_in_reset = 1'b1;
        m_edges = 0;
        m_rail = 1'b0;
    end
    always @(posedge rst_n) m_in_reset = 1'b0;

    always @(posedge clk) begin : model
        bit up;
        up = !sign;
        if (m_in_reset || m_edges < 2) begin
            m_k = int'(preset_tap);
            m_f = int'(preset_fine);
            m_mode = TRACK;
            m_rail = 1'b0;
            if (!m_in_reset) m_edges = m_edges + 1;
        end else begin
            m_rail = 1'b0;
            if (m_mode == MAKE_UP) begin
                m_k = m_k + 1; m_f = 63 - int'(carry_c); m_mode = TRACK;
            end else if (m_mode == MAKE_DN) begin
                m_k = m_k - 1; m_mode = TRACK;
            end else if (up) begin
                if (m_f < 63) m_f = m_f + 1;
                else if (m_k < 31) m_mode = MAKE_UP;
                else m_rail = 1'b1;
            end else begin
                if (m_f > 0) m_f = m_f - 1;
                else if (m_k > 0) begin m_mode = MAKE_DN; m_f = int'(carry_c); end
                else m_rail = 1'b1;
            end
        end
    end

    // ---------------------------------------------- per-update comparison
    // At the falling edge (mid-update): outputs against the model, the tap
    // code's shape, one fine step per update; then the next sign is applied.
    logic [5:0]  last_fine;
    logic [31:0] last_sel;
    bit          have_last = 1'b0;
    bit          last_sign;

    always @(negedge clk) begin : per_update
        bit s_now;
        updates = updates + 1;
        check(sel_shape_ok(sel), "sel empty, more than two bits, or not adjacent");
        check(sel === m_sel(), "sel differs from the reference model");
        check(fine === 6'(m_fine()), "fine differs from the reference model");
        check(rail === (m_rail && !m_in_reset && m_edges >= 2), "rail differs from the reference model");
        // one code per update in the direction of the sign, unless a carry
        // (a make or break changes sel) or reset is involved
        if (have_last && rst_n && m_edges >= 2 && sel === last_sel && ones(sel) == 1
            && !(last_fine == 6'd63 && !last_sign) && !(last_fine == 6'd0 && last_sign))
            check(fine === (last_sign ? last_fine - 6'd1 : last_fine + 6'd1),
                  "fine moved by other than one code against the sign");
        last_fine = fine;
        last_sel = sel;
        have_last = rst_n && m_edges >= 2;
        // the plant's sign for the next rising edge
        s_now = plant_sign(sel, fine);
        if (force_sign >= 0)   sign = force_sign[0];
        else if (latency == 0) sign = s_now;
        else                   sign = s_prev;
        s_prev = s_now;
        last_sign = sign;
    end

    // strobe: high in the first half of every update, low in the second,
    // during reset too
    always @(posedge clk) begin
        #2 check(strobe === 1'b1, "strobe low in the first half of an update");
    end
    always @(negedge clk) begin
        #2 check(strobe === 1'b0, "strobe high in the second half of an update");
    end

    // ------------------------------------------------------------- tasks
    task automatic wait_updates(input int n);
        repeat (n) @(negedge clk);
    endtask

    // Reset with presets: asserted 3 ns after a rising edge (no clock edge
    // near it), codes checked 2 ns later, before the next edge, held for `hold` updates,
    // released 3 ns after a falling edge.
    task automatic do_reset(input int tap, input int f, input int c, input int hold);
        @(posedge clk); #3;
        preset_tap = 5'(tap); preset_fine = 6'(f); carry_c = 6'(c);
        rst_n = 1'b0;
        #2;                                  // > the netlist's 1 ns unit delay
        check(sel === (32'd1 << tap), "reset: sel is not onehot(preset_tap) before any edge");
        check(fine === 6'(f), "reset: fine is not preset_fine before any edge");
        check(rail === 1'b0, "reset: rail high");
        repeat (hold) begin
            @(negedge clk); #1;
            check(sel === (32'd1 << tap) && fine === 6'(f), "reset: codes not at the presets");
        end
        @(negedge clk); #3;
        rst_n = 1'b1;
        // held two more updates by the release synchroniser (model agrees)
    endtask

    // Records the codes of `n` updates from the next falling edge.
    int rec_tap [0:63];
    bit rec_two [0:63];
    int rec_fine[0:63];
    bit rec_rail[0:63];
    task automatic record(input int n);
        for (int i = 0; i < n; i++) begin
            @(negedge clk); #1;
            rec_tap[i]  = lowest_tap(sel);
            rec_two[i]  = ones(sel) == 2;
            rec_fine[i] = int'(fine);
            rec_rail[i] = rail;
        end
    endtask

    // Lock at the given latency; returns pk-pk of fine, longest run of equal
    // signs and coarse changes over a window of `win` updates after `settle`.
    task automatic lock_run(input int lat, input int settle, input int win,
                            output int pp, output int run_max, output int coarse_changes);
        int fmin, fmax, run, tap0;
        bit s_last;
        latency = lat;
        force_sign = -1;
        wait_updates(settle);
        @(negedge clk); #1;
        fmin = int'(fine); fmax = int'(fine); tap0 = lowest_tap(sel);
        s_last = sign; run = 1; run_max = 1; coarse_changes = 0;
        for (int i = 1; i < win; i++) begin
            @(negedge clk); #1;
            if (int'(fine) < fmin) fmin = int'(fine);
            if (int'(fine) > fmax) fmax = int'(fine);
            if (lowest_tap(sel) != tap0 || ones(sel) != 1) coarse_changes = coarse_changes + 1;
            if (sign == s_last) run = run + 1; else run = 1;
            if (run > run_max) run_max = run;
            s_last = sign;
        end
        pp = fmax - fmin;
    endtask

    // ---------------------------------------------------------- sequence
    int pp, rmax, cc, tap_l, fine_l;
    int lat1_pp_max = 0, lat1_run_max = 0;

    initial begin : bench
        // ---- reset and presets, at both ends and mid-range
        force_sign = 0;
        do_reset(0, 0, 30, 3);   wait_updates(4);
        do_reset(31, 63, 30, 3); wait_updates(4);
        do_reset(17, 32, 25, 3); wait_updates(4);
        do_reset(1, 32, 30, 3);
        // codes held by the release synchroniser: two updates at the presets
        record(4);
        check(rec_tap[0] == 1 && rec_fine[0] == 32 && rec_tap[1] == 1 && rec_fine[1] == 32,
              "release: codes not held at the presets for two updates");
        check(rec_fine[2] == 33 && rec_fine[3] == 34, "release: not one step per update after the synchroniser");

        // ---- carry up: fine 63 and UP -> make {k,k+1}, fine unchanged;
        //      next update break to k+1 with fine 63 - C
        force_sign = 0;
        do_reset(5, 60, 30, 2);
        record(9);               // 60 60 61 62 63 | make 63 | 33 34 35
        check(rec_fine[4] == 63 && rec_tap[4] == 5 && !rec_two[4], "carry up: not at fine 63, tap 5 before the make");
        check(rec_two[5] && rec_tap[5] == 5 && rec_fine[5] == 63, "carry up: make is not {5,6} with fine 63 unchanged");
        check(!rec_two[6] && rec_tap[6] == 6 && rec_fine[6] == 33, "carry up: break is not tap 6 with fine 63 - C = 33");
        check(rec_fine[7] == 34 && rec_tap[7] == 6, "carry up: no step after the break");
        // hysteresis: going back down needs 33 more codes, not one
        force_sign = 1;
        record(30);
        tap_l = 99;
        for (int i = 0; i < 30; i++) if (rec_tap[i] < tap_l) tap_l = rec_tap[i];
        check(tap_l == 6, "carry up: hysteresis, tap left 6 within 30 steps down");

        // ---- carry down: fine 0 and DOWN -> make {k-1,k} with fine <- C in
        //      the same update; next update break to k-1, fine stays
        force_sign = 1;
        do_reset(5, 2, 30, 2);
        record(8);               // 2 2 1 0 | make {4,5} 30 | break 4 30 | 29 28
        check(rec_fine[3] == 0 && rec_tap[3] == 5 && !rec_two[3], "carry down: not at fine 0, tap 5 before the make");
        check(rec_two[4] && rec_tap[4] == 4 && rec_fine[4] == 30, "carry down: make is not {4,5} with fine C = 30 loaded");
        check(!rec_two[5] && rec_tap[5] == 4 && rec_fine[5] == 30, "carry down: break is not tap 4 with fine staying 30");
        check(rec_fine[6] == 29 && rec_tap[6] == 4, "carry down: no step after the break");
        force_sign = 0;
        record(30);
        tap_l = -1;
        for (int i = 0; i < 30; i++) if (rec_tap[i] > tap_l) tap_l = rec_tap[i];
        check(tap_l == 4, "carry down: hysteresis, tap left 4 within 30 steps up");

        // ---- saturation at both ends (rail flags each update asking past)
        force_sign = 0;
        do_reset(31, 61, 30, 2);
        record(10);
        check(rec_fine[4] == 63, "saturation high: did not reach fine 63");
        for (int i = 5; i < 10; i++) begin
            check(rec_tap[i] == 31 && !rec_two[i] && rec_fine[i] == 63, "saturation high: codes moved past tap 31, fine 63");
            check(rec_rail[i], "saturation high: rail low while asking past tap 31");
        end
        force_sign = 1;
        do_reset(0, 2, 30, 2);
        record(10);
        check(rec_fine[4] == 0, "saturation low: did not reach fine 0");
        for (int i = 5; i < 10; i++) begin
            check(rec_tap[i] == 0 && !rec_two[i] && rec_fine[i] == 0, "saturation low: codes moved past tap 0, fine 0");
            check(rec_rail[i], "saturation low: rail low while asking past tap 0");
        end
        force_sign = 0;
        record(2);
        check(!rec_rail[1] && rec_fine[1] == 1, "saturation low: no recovery when the sign turns");

        // ---- lock: 30 ps (10 LSB) off the target from the presets, at
        //      latency 0 (1 LSB limit cycle, alternating sign) and latency 1
        //      (printed only). Targets: mid fine range, near the top and the
        //      bottom of the fine range (lock across a carry), a plant whose
        //      coarse step is not C fine codes, and fixed-seed random ones.
        for (int t = 0; t < 12; t++) begin
            int k0, f0, lat;
            step_fs = (t == 3 || t == 4) ? 95_000 : 90_000;
            case (t)
                0: begin k0 = 3;  f0 = 20; end        // mid-range
                1: begin k0 = 7;  f0 = 61; end        // locks after an up carry
                2: begin k0 = 9;  f0 = 1;  end        // locks after a down carry
                3: begin k0 = 12; f0 = 62; end        // step 95 ps, C = 30
                4: begin k0 = 12; f0 = 0;  end
                default: begin k0 = 1 + rnd(29); f0 = rnd(64); end
            endcase
            // target half an LSB off a code, 10 LSB above the preset's delay
            target_fs = t0_fs + step_fs * k0 + lsb_fs * f0 + 10 * lsb_fs + lsb_fs / 2;
            if (t == 2 || t == 4) target_fs = target_fs - 20 * lsb_fs;
            for (lat = 0; lat < 2; lat++) begin
                force_sign = 0;
                do_reset(k0, f0, 30, 2);
                lock_run(lat, 96, 32, pp, rmax, cc);
                if (lat == 0) begin
                    check(pp == 1, $sformatf("lock %0d, latency 0: fine pk-pk %0d codes, not 1", t, pp));
                    check(rmax == 1, $sformatf("lock %0d, latency 0: sign runs of %0d, not alternating", t, rmax));
                    check(cc == 0, $sformatf("lock %0d, latency 0: coarse changes while locked", t));
                end else begin
                    if (pp > lat1_pp_max) lat1_pp_max = pp;
                    if (rmax > lat1_run_max) lat1_run_max = rmax;
                    if (t < 3) $display("lock %0d latency 1: fine pk-pk %0d codes, sign runs up to %0d", t, pp, rmax);
                end
                if (t < 3 && lat == 0) $display("lock %0d latency 0: fine pk-pk %0d codes, sign runs up to %0d", t, pp, rmax);
            end
        end
        step_fs = 90_000;
        latency = 0;

        // ---- random regression: a wandering target with jumps, random
        //      presets and C, resets at random phases, both latencies
        for (int blk = 0; blk < 12; blk++) begin
            int rk, rf, rc, rh, rt, rl;
            // one draw a statement: argument order is not defined in SV
            rk = rnd(32); rf = rnd(64); rc = 1 + rnd(62); rh = 1 + rnd(3);
            rt = rnd(32); rl = rnd(64);
            force_sign = -1;
            latency = rnd(2);
            do_reset(rk, rf, rc, rh);
            target_fs = t0_fs + step_fs * rt + lsb_fs * rl + lsb_fs / 2;
            for (int u = 0; u < 200; u++) begin
                @(negedge clk);
                if (rnd(16) == 0) target_fs = target_fs + lsb_fs * (rnd(41) - 20);
                if (rnd(64) == 0) begin
                    rt = rnd(32); rl = rnd(64);
                    target_fs = t0_fs + step_fs * rt + lsb_fs * rl + lsb_fs / 2;
                end
                if (rnd(8) == 0) force_sign = rnd(2); else force_sign = -1;
            end
        end
        // an asynchronous reset landing right beside a rising edge would
        // meet the synchroniser's recovery window: not done on purpose here

        force_sign = -1;
        wait_updates(2);
        $display("updates = %0d", updates);
        $display("rng_final = %0d", rng);
        $display("lat1_pp_codes = %0d", lat1_pp_max);
        $display("lat1_sign_run_max = %0d", lat1_run_max);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
