// harnix_ctrl_tb: logic bench of the Harnix controller (row `logic`).
//
// Runs on the RTL (Verilator, --binary --timing) and on the Yosys netlist
// (Icarus, sky130_fd_sc_hd functional cell models): the same file, the same
// stimulus (a fixed-seed xorshift here, not a simulator's random). Both runs
// print `trace_hash`, a hash of every output at every update: the command
// script fails if they differ.
//
// Plant (times in ps, voltages in dac8 codes):
//   tau = t0 + cum(tap) + lsb * fine + skew   (cum: the coarse steps summed)
//   phase = tau - (pol ? T/2 : 0), wrapped to [-T/2, T/2)
//   V_hold = vz + kc * phase while phase < T/2 - 80 (the ramp's late window,
//            doc/notes/detector.md), else far below (ramp reset);
//            in trim mode V_hold = vz + kc * ptrim[pol]
//   sign = V_hold > trim_code + sa1,  mon_sign = V_hold > mon_code + sa2
// Latency 0: the decisions read at edge n come from the outputs of edge n-1
// (computed at the falling edge between); latency 1: from edge n-2.
// alive toggles once an update while the line runs.
//
// Checks every update (on the outputs and the register read port): strobe in
// both half-updates; outputs still between edges; one fine step an update in
// the sign's direction while tracking; each carry one load (tap +-1 and the
// fine jump to 63 - C or C at once); tap never wraps; codes held through a
// trim; lock only while tracking (or re-trimming) on the rising edge with
// pol = 0, and only after a block of 16 updates that meets the lock rule;
// lock falls only with lol (8 equal signs, over/underflow, watchdog) or the
// monitor's start; wd_pre one update long, only after alive stopped for two
// updates, with the preset codes; a trim starts at 128 and lasts 8 updates.
// Scenario checks: see the sequence below. Prints `checks`, `failures`,
// `updates`, `trace_hash` and figures (lock time, latency-1 limit cycle).
//
// Lengths are counts of updates; nothing depends on wall time.

`timescale 1ns / 1ps

module harnix_ctrl_tb;

    localparam int TCLK = 10;            // ns, clk_lgc at 100 MHz

    // state codes of STATUS[3:0]
    localparam int S_IDLE = 0, S_SETTLE = 1, S_TRIM = 2, S_SEARCH = 3, S_MEAS = 4,
                   S_TRACK = 5, S_MV = 6, S_MV0 = 7, S_MG1 = 8, S_MG2 = 9;

    // ---------------------------------------------------------------- DUT
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        sign = 1'b0;
    logic        mon_sign = 1'b0;
    logic        alive = 1'b0;
    logic        wr_en = 1'b0;
    logic [3:0]  wr_addr = 4'd0;
    logic [15:0] wr_data = 16'd0;
    logic [3:0]  rd_addr = 4'd1;
    wire  [15:0] rd_data;
    wire  [4:0]  tap;
    wire  [5:0]  fine;
    wire         strobe, trim, pol, lock, lol, wd_pre;
    wire  [7:0]  trim_code, mon_code;

    harnix_ctrl dut (
        .clk(clk), .rst_n(rst_n), .sign(sign), .mon_sign(mon_sign), .alive(alive),
        .wr_en(wr_en), .wr_addr(wr_addr), .wr_data(wr_data),
        .rd_addr(rd_addr), .rd_data(rd_data),
        .tap(tap), .fine(fine), .strobe(strobe), .trim(trim), .pol(pol),
        .trim_code(trim_code), .mon_code(mon_code),
        .lock(lock), .lol(lol), .wd_pre(wd_pre)
    );

    always #(TCLK / 2) clk = ~clk;       // rising edges at 5, 15, 25 ... ns

    // ------------------------------------------------------------- counts
    int st = 0, p_st = 0;                // STATUS state now, one update back
    int checks = 0;
    int failures = 0;
    int updates = 0;
    logic [31:0] hash = 32'h811c_9dc5;

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            if (failures <= 30)
                $display("FAIL %0t ns update %0d: %s (state %0d tap %0d fine %0d trim %b pol %b tc %0d lock %b lol %b)",
                         $time, updates, what, st, tap, fine, trim, pol, trim_code, lock, lol);
        end
    endtask

    // ---------------------------------------------- fixed-seed random source
    logic [31:0] rng = 32'h2468_ace1;
    function automatic int rnd(input int n);   // 0 .. n-1
        rng = rng ^ (rng << 13);
        rng = rng ^ (rng >> 17);
        rng = rng ^ (rng << 5);
        return int'(rng % n);
    endfunction

    // ------------------------------------------------------------- plant
    real t_per   = 1250.0;               // reference period (800 MHz)
    real t0      = 900.0;                // tau at tap 0, fine 0
    real lsb     = 3.0;                  // fine LSB
    real steps [0:31];                   // coarse step below tap i+1 ... (steps[i]: tap i -> i+1)
    real skew    = 0.0;                  // bench skew step / drift
    real vz      = 128.0;                // V_hold at phase 0
    real kc      = 2.0;                  // codes per ps (4.64 mV/ps over 2.34 mV)
    real ptrim0  = 0.0, ptrim1 = 0.0;    // trim-blind phase of each trim
    real sa1     = -8.0, sa2 = 5.0;      // SA offsets in codes
    int  latency = 0;
    bit  line_dead = 1'b0;               // the line's output stopped (watchdog)
    bit  gap = 1'b0;                     // reference missing: decisions held, no alive
    int  force_sign = -1;                // -1 plant, 0/1 forced (sign only)

    function automatic real cum(input int k);
        real s = 0.0;
        for (int i = 0; i < k; i++) s = s + steps[i];
        return s;
    endfunction

    function automatic real tau_of(input int k, input int f);
        return t0 + cum(k) + lsb * f + skew;
    endfunction

    function automatic real phase_of(input real tau, input bit p);
        real ph;
        ph = tau - (p ? t_per / 2.0 : 0.0);
        ph = ph - t_per * $floor(ph / t_per + 0.5);
        return ph;
    endfunction

    function automatic real vhold(input bit tr, input bit p, input int k, input int f);
        real ph;
        if (tr) return vz + kc * (p ? ptrim1 : ptrim0);
        ph = phase_of(tau_of(k, f), p);
        if (ph >= t_per / 2.0 - 80.0) return -1.0e4;
        return vz + kc * ph;
    endfunction

    function automatic bit plant_sign(input bit tr, input bit p, input int k, input int f, input int tc);
        return vhold(tr, p, k, f) > real'(tc) + sa1;
    endfunction

    function automatic bit plant_msign(input bit tr, input bit p, input int k, input int f, input int mc);
        return vhold(tr, p, k, f) > real'(mc) + sa2;
    endfunction

    // successive approximation of the DUT on a static plant (bit kept on 1)
    function automatic int sar_trim(input bit p);
        int c = 0;
        for (int b = 7; b >= 0; b--)
            if (vhold(1'b1, p, 0, 0) > real'(c | (1 << b)) + sa1) c = c | (1 << b);
        return c;
    endfunction
    function automatic int sar_mon(input bit tr, input int k, input int f);
        int c = 0;
        for (int b = 7; b >= 0; b--)
            if (vhold(tr, 1'b0, k, f) > real'(c | (1 << b)) + sa2) c = c | (1 << b);
        return c;
    endfunction

    task automatic set_plant(input real per, input real tau0, input real l, input real st0, input int spread);
        t_per = per; t0 = tau0; lsb = l; skew = 0.0;
        kc = 6.0 / l;                    // K x LSB: about 6 dac8 codes a fine code
        // the xorshift is written out here: with a call of rnd() in this
        // loop the simulator's compiler (5.046) stopped with an internal fault
        for (int i = 0; i < 32; i++) begin
            int r;
            r = 0;
            if (spread > 0) begin
                rng = rng ^ (rng << 13);
                rng = rng ^ (rng >> 17);
                rng = rng ^ (rng << 5);
                r = int'(rng % (2 * spread + 1)) - spread;
            end
            steps[i] = st0 * (1.0 + 0.01 * real'(r));
        end
    endtask

    // Gaussian coarse steps about st0 (sum of 12 uniforms), written out as in
    // set_plant
    task automatic set_gauss(input real st0, input real sigma);
        for (int i = 0; i < 32; i++) begin
            real g;
            g = -6.0;
            for (int j = 0; j < 12; j++) begin
                rng = rng ^ (rng << 13);
                rng = rng ^ (rng >> 17);
                rng = rng ^ (rng << 5);
                g = g + real'(rng % 32'd10000) / 10000.0;
            end
            steps[i] = st0 * (1.0 + sigma * g);
        end
    endtask

    // Whether SA1's threshold on dac8 codes 1..254 can measure the step
    // k-1 -> k from the rising trim th0: 1 yes, 0 no, -1 too near a limit
    function automatic int central_room(input int k, input int th0);
        real ph0, x, c, v;
        ph0 = (real'(th0) + sa1 - vz) / kc;
        x = (ph0 - phase_of(tau_of(k, 0), 1'b0)) / lsb;
        c = steps[k - 1] / lsb;
        if (x > 0.9 && x < 1.1) return -1;
        if (x >= 1.0) begin
            if (x + c < 62.8) return 1;
            if (x + c < 63.2) return -1;
            v = vhold(1'b0, 1'b0, k - 1, 61) - sa1;
        end else v = vhold(1'b0, 1'b0, k, 2) - sa1;
        if (v >= 1.5 && v <= 254.5) return 1;
        if (v <= 0.5 || v >= 255.5) return 0;
        return -1;
    endfunction

    function automatic real fabs(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    // ----------------------------------------------------- per-update monitor
    // At each falling edge (mid-update): the outputs of the last rising edge,
    // the state and C through the read port, the checks, then the decisions
    // for the next rising edge.
    int  p_tap = 1, p_fine = 32, p_tc = 128;
    bit  p_lock = 0, p_lol = 0, p_wd = 0, p_trim = 0, p_pol = 0;
    int  cc = 30, cc_up = 30;            // CARRY: C of the steps below and above the tap
    bit  cv = 0, cv_up = 0;              // each measured (or corrected)
    int  p_cc = 30, p_cc_up = 30;
    bit  p_cv = 0, p_cv_up = 0;
    bit  edge_check = 0;                 // scenarios that check the first edge after a carry
    real edge_slack = 0.0;               // LSB allowed beyond 2 for the drift of one update
    int  edge_strict = 0, edge_est = 0;  // carries across measured and estimated steps
    real edge_est_max = 0.0;             // worst first edge across an estimated step, LSB
    int  t_after = 128;                  // TRIM[15:8]: the last rising trim
    bit  sign_edge = 0;                  // the sign read at the last rising edge
    bit  have_prev = 0;
    int  run_eq = 0;                     // equal signs in a row, while tracking
    int  trim_len = 0;
    int  quiet = 0;                      // updates since alive last toggled
    int  quiet_1 = 0, quiet_2 = 0;       // its values one and two updates back
    int  carries_up = 0, carries_dn = 0, wd_count = 0, lol_rises = 0, lock_rises = 0;
    bit  s_next = 0, m_next = 0, s_prev1 = 0, m_prev1 = 0;
    bit  s_prev_l = 0, m_prev_l = 0;     // decisions one update back (latency 1)
    int  hist_fine [0:15];
    int  hist_tap  [0:15];
    int  hist_st   [0:15];
    bit  hist_pol  [0:15];
    bit  hist_sign [0:15];
    int  hptr = 0;
    int  t_mark = 0;                     // scenarios: update counters
    bit  in_search_found = 0;
    int  found_tap = -1;
    int  meas_start_tap = -1, meas_start_fine = -1;
    bit  exact = 1;                      // latency 0, static plant: exact results expected
    int  trim_expect_ofs = 0;            // trim offset in force (test mode b)
    bit  trim_ofs_on = 0;
    int  last_trim_result = -1;
    int  search_checks = 0;
    int  srch_len = 0, srch_max = 0;     // updates in search and C measurement
    int  last_retrim = -1, retrims = 0;
    int  retrim_late = 0;                // the re-trim's update carried: one later

    always @(posedge clk) sign_edge = sign;

    always @(posedge clk) begin
        #2 check(strobe === 1'b1, "strobe low in the first half of an update");
    end
    always @(negedge clk) begin
        #2 check(strobe === 1'b0, "strobe high in the second half of an update");
    end

    // outputs move only at the rising edge: the same just before it
    logic [31:0] snap;
    always @(negedge clk) begin
        snap = {tap, fine, trim, pol, lock, lol, wd_pre, trim_code, mon_code};
        #4.5;
        if (rst_n) check(snap === {tap, fine, trim, pol, lock, lol, wd_pre, trim_code, mon_code},
                         "an output changed between clock edges");
    end

    function automatic int sat8(input int x);
        return (x < 0) ? 0 : (x > 255) ? 255 : x;
    endfunction

    always @(negedge clk) begin : per_update
        int i, k, sum, mn, mx, runm, r;
        bit up, ok;
        updates = updates + 1;
        #0.5;
        // state first: the sequence's tasks read `st` 2 ns after the edge
        rd_addr = 4'd1; #0.25; st = int'(rd_data[3:0]);
        rd_addr = 4'd3; #0.25; cc = int'(rd_data[5:0]); cc_up = int'(rd_data[13:8]);
        cv = rd_data[6]; cv_up = rd_data[14];
        rd_addr = 4'd6; #0.25; t_after = int'(rd_data[15:8]);
        rd_addr = 4'd1; #0.25;
        check(rd_data[4] === lock && rd_data[5] === lol, "STATUS lock/lol differ from the outputs");
        hash = (hash ^ {8'd0, tap, fine, trim, pol, lock, lol, wd_pre, trim_code[7:0]}) * 32'h0100_0193;
        hash = (hash ^ {mon_code, rd_data[7:0], 16'h5a5a}) * 32'h0100_0193;
        check(!$isunknown({tap, fine, trim, pol, lock, lol, wd_pre, trim_code, mon_code}) || !rst_n,
              "an output is unknown");

        if (rst_n && have_prev) begin
            up = !sign_edge;
            // ---- tracking: one step in the sign's direction, carries in one load
            if (p_st == S_TRACK && st == S_TRACK && !wd_pre) begin
                if (int'(tap) == p_tap) begin
                    check(int'(fine) == (up ? p_fine + 1 : p_fine - 1),
                          "track: fine moved by other than one code with the sign");
                end else if (int'(tap) == p_tap + 1) begin
                    check(up && p_fine == 63 && int'(fine) == 63 - p_cc_up && cc == p_cc_up,
                          "track: up carry is not fine 63 & UP -> tap k+1, fine 63 - C of the step above");
                    carries_up++;
                end else if (int'(tap) == p_tap - 1) begin
                    check(!up && p_fine == 0 && int'(fine) == p_cc && cc_up == p_cc,
                          "track: down carry is not fine 0 & DOWN -> tap k-1, fine C of the step below");
                    carries_dn++;
                end else check(1'b0, "track: tap moved by more than one (or wrapped)");
                // the first edge after a carry: within 2 LSB of the zero when
                // the step crossed was measured or corrected
                if (edge_check && int'(tap) != p_tap) begin
                    real ph;
                    bit  meas;
                    ph = phase_of(tau_of(int'(tap), int'(fine)), 1'b0) / lsb;
                    meas = (int'(tap) > p_tap) ? p_cv_up : p_cv;
                    if (meas) begin
                        edge_strict++;
                        check(ph <= 2.0 + edge_slack && ph >= -2.0 - edge_slack,
                              $sformatf("carry %0d -> %0d across a measured step: first edge %0.2f LSB off", p_tap, tap, ph));
                    end else begin
                        edge_est++;
                        if (ph > edge_est_max) edge_est_max = ph;
                        if (-ph > edge_est_max) edge_est_max = -ph;
                    end
                end
            end
            // ---- leaving tracking for a search: end of range or watchdog
            if (p_st == S_TRACK && st == S_SEARCH)
                check(wd_pre || (p_tap == 31 && p_fine == 63 && up) || (p_tap == 0 && p_fine == 0 && !up),
                      "track: new search without over/underflow or watchdog");
            // ---- the tap never wraps outside a search restart
            if (st != S_SEARCH && st != S_MEAS && !wd_pre && !(p_st != S_TRACK && st == S_TRACK)
                && p_st != S_IDLE && st != S_IDLE)
                check(!((p_tap == 31 && tap == 0) || (p_tap == 0 && tap == 31)), "tap wrapped");
            // ---- trim: starts at 128 with trim = 1, codes held, 8 updates
            if (st == S_TRIM && p_st != S_TRIM) begin
                check(trim && trim_code == 8'd128, "trim: does not start at 128 with trim = 1");
                trim_len = 1;
            end else if (st == S_TRIM) begin
                trim_len++;
                check(int'(tap) == p_tap && int'(fine) == p_fine, "trim: codes moved during a trim");
            end
            if (p_st == S_TRIM && st != S_TRIM && !wd_pre) begin
                check(trim_len == 8 && p_trim && !trim, "trim: not 8 updates, or trim still high after it");
                if (exact && !p_pol) begin
                    r = sar_trim(1'b0);
                    check(int'(trim_code) == sat8(r + (trim_ofs_on ? trim_expect_ofs : 0)),
                          $sformatf("rising trim: code %0d, plant's %0d (+ offset)", trim_code, r));
                end
                if (exact && p_pol)
                    check(int'(trim_code) == sar_trim(1'b1), "falling trim: code differs from the plant's");
                last_trim_result = int'(trim_code);
            end
            check(!trim || st == S_TRIM || st == S_MV0, "trim high outside a trim and the monitor's V0");
            // the rising trim is SA1's threshold whenever the loop tracks or
            // searches the rising edge (after a shifted MEAS, an abort, a stop)
            if (st == S_TRACK || (st == S_SEARCH && !pol) || st == S_IDLE)
                check(int'(trim_code) == t_after, "trim_code is not the last rising trim while tracking or searching");
            // ---- search: stops only at the rising edge of the current polarity
            if (p_st == S_SEARCH && st == S_MEAS) begin
                found_tap = int'(tap);
                search_checks++;
                if (latency == 0 && !gap) begin
                    real ph;
                    ph = phase_of(tau_of(found_tap, 32), pol);
                    check(found_tap > 0 && plant_sign(0, pol, found_tap, 32, int'(trim_code))
                          && !plant_sign(0, pol, found_tap - 1, 32, int'(trim_code))
                          && ph > -t_per / 8.0 && ph < t_per / 4.0,   // not the falling change at T/2 - 80 ps
                          $sformatf("search: stopped at tap %0d, phase %0.1f ps: not a low->high (rising) change", found_tap, ph));
                end
            end
            if (p_st == S_SEARCH && st == S_SEARCH && !wd_pre && p_tap != 31 && !(p_tap == 0 && tap == 0))
                check(fine == 6'd32 || p_st != st, "search: fine not at 32");
            // ---- search and measurement of C within 64 updates (lock-time budget)
            if ((st == S_SEARCH || st == S_MEAS) && !(p_st == S_SEARCH || p_st == S_MEAS)) srch_len = 0;
            if (st == S_SEARCH || st == S_MEAS) srch_len++;
            if (p_st == S_MEAS && st == S_TRACK && exact && !gap) begin
                if (srch_len > srch_max) srch_max = srch_len;
                check(srch_len <= 84, $sformatf("search and C took %0d updates (33 + 51 at most)", srch_len));
            end
            // ---- re-trims while locked: every 256 tracking updates, one
            //      update later when the update due carries
            if (p_st == S_TRACK && st == S_TRACK && int'(tap) != p_tap && last_retrim >= 0
                && updates - last_retrim == 264)
                retrim_late = 1;
            if (st == S_TRIM && p_st == S_TRACK && p_lock) begin
                if (last_retrim >= 0)
                    check(updates - last_retrim == 264 + retrim_late,
                          $sformatf("re-trim %0d updates after the last one, not %0d", updates - last_retrim, 264 + retrim_late));
                last_retrim = updates;
                retrim_late = 0;
                retrims++;
            end
            if (!lock) begin last_retrim = -1; retrim_late = 0; end
            // ---- measurement done: tracking starts at the zero
            if (p_st == S_MEAS && st == S_TRACK && exact && !gap) begin
                real ph;
                ph = phase_of(tau_of(int'(tap), int'(fine)), 1'b0);
                check(ph <= lsb * 1.01 + 1.0 / kc && ph >= -2.0 * lsb - 1.0 / kc,
                      $sformatf("measure: tracking starts %0.1f ps off the zero", ph));
            end
            // ---- lock: only tracking/re-trim, rising, after a good block
            if (lock) check((st == S_TRACK || st == S_TRIM) && !pol, "lock high outside rising tracking");
            if (lock && !p_lock) begin
                lock_rises++;
                sum = 0; mn = 99; mx = -1; ok = 1; runm = 0; r = 0;
                for (i = 0; i < 16; i++) begin
                    k = (hptr + i) % 16;             // oldest first
                    sum += hist_fine[k];
                    if (hist_fine[k] < mn) mn = hist_fine[k];
                    if (hist_fine[k] > mx) mx = hist_fine[k];
                    if (hist_st[k] != S_TRACK || hist_pol[k] || hist_tap[k] != hist_tap[hptr]) ok = 0;
                end
                check(ok, "lock: rose after a block with a tap change, another state or pol = 1");
                check(16 * mx - sum <= 32 && sum - 16 * mn <= 32, "lock: rose with the fine code off +-2 of its mean");
            end
            if (p_lock && !lock)
                check(lol || st == S_MV || rst_n == 0, "lock fell without lol or the monitor");
            if (lol && !p_lol) begin
                lol_rises++;
                check(p_lock && (wd_pre || run_eq + 1 >= 8 || (p_st == S_TRACK && st == S_SEARCH)) || run_eq >= 7,
                      "lol rose with no loss of lock (8 equal signs, over/underflow, watchdog)");
            end
            if (p_lock && p_st == S_TRACK && st == S_TRACK && run_eq == 7 && sign_edge == s_prev1)
                ;   // covered by the lol check above
            // ---- watchdog
            if (wd_pre) begin
                wd_count++;
                check(!p_wd, "wd_pre high for two updates");
                check(tap == 5'd1 && fine == 6'd32, "wd_pre without the preset codes tap 1, fine 32");
                // alive passes a two-flop synchroniser: the quiet time may
                // have ended up to two updates before the preset
                check(quiet >= 2 || quiet_1 >= 2 || quiet_2 >= 2, "wd_pre while alive toggled");
            end
            if (p_wd && p_st != S_SETTLE && !(p_st == S_TRIM))
                check(st == S_SEARCH && tap == 5'd0, "after wd_pre: no new search from tap 0");
            check(quiet < 6 || wd_count > 0, "alive stopped and no watchdog");
        end

        // run of equal signs seen by the tracker
        if (rst_n && have_prev && p_st == S_TRACK && st == S_TRACK) begin
            if (run_eq == 0 || sign_edge != s_prev1) run_eq = 1; else run_eq++;
            // 8 equal signs while locked: lol at that very update
            if (p_lock && run_eq == 8)
                check(lol && !lock, "8 equal signs while locked: no loss of lock at the eighth");
            if (p_lock && run_eq < 8 && !wd_pre)
                check(lock, "lock fell before 8 equal signs while tracking");
        end else run_eq = 0;
        s_prev1 = sign_edge;

        // history for the lock rule: the codes in place during each update
        hist_fine[hptr] = int'(fine); hist_tap[hptr] = int'(tap); hist_st[hptr] = st;
        hist_pol[hptr] = pol;
        hptr = (hptr + 1) % 16;

        p_st = st; p_tap = int'(tap); p_fine = int'(fine); p_tc = int'(trim_code);
        p_lock = lock; p_lol = lol; p_wd = wd_pre; p_trim = trim; p_pol = pol;
        p_cc = cc; p_cc_up = cc_up; p_cv = cv; p_cv_up = cv_up;
        have_prev = rst_n;

        // ---- decisions for the next rising edge
        #1;
        if (!gap) begin
            s_next = plant_sign(trim, pol, int'(tap), int'(fine), int'(trim_code));
            m_next = plant_msign(trim, pol, int'(tap), int'(fine), int'(mon_code));
            if (force_sign >= 0) s_next = force_sign[0];
            if (latency == 0) begin sign = s_next; mon_sign = m_next; end
            else begin sign = s_prev_l; mon_sign = m_prev_l; end
            s_prev_l = s_next; m_prev_l = m_next;
        end
        quiet_2 = quiet_1; quiet_1 = quiet;
        if (!gap && !line_dead) begin alive = !alive; quiet = 0; end
        else quiet++;
    end

    // ------------------------------------------------------------- tasks
    task automatic wait_updates(input int n);
        repeat (n) @(negedge clk);
    endtask

    task automatic wr(input int a, input int d);
        @(negedge clk); #1;
        wr_en = 1'b1; wr_addr = 4'(a); wr_data = 16'(d);
        @(posedge clk); #1;
        wr_en = 1'b0;
    endtask

    task automatic rd(input int a, output int d);
        @(negedge clk); #3;
        rd_addr = 4'(a); #0.5; d = int'(rd_data); rd_addr = 4'd1;
    endtask

    // Reset; released 3 ns after a falling edge. With cfg, the wrapper's
    // configuration writes follow on the first five edges (CTRL start = 0,
    // PRESET, CARRY, TRIMOFS, CTRL start = 1), as rtl/harnix_cosim.v does.
    task automatic do_reset(input bit cfg, input bit tpre, input bit tofs,
                            input int ptap, input int pfine, input int c, input int ofs);
        @(posedge clk); #3;
        rst_n = 1'b0;
        #2;
        check(tap == 5'd1 && fine == 6'd32 && trim_code == 8'd128 && mon_code == 8'd128
              && !trim && !pol && !lock && !lol && !wd_pre,
              "reset: outputs not at tap 1, fine 32, codes 128, flags 0 before any edge");
        trim_ofs_on = tofs; trim_expect_ofs = (ofs >= 32) ? ofs - 64 : ofs;
        @(negedge clk); @(negedge clk); #3;
        have_prev = 0;
        rst_n = 1'b1;
        if (cfg) begin
            wr_en = 1'b1; wr_addr = 4'd0; wr_data = {10'd0, 1'b1, tofs, tpre, 1'b1, 2'b00};
            @(posedge clk); #1;
            wr_addr = 4'd4; wr_data = 16'({pfine[5:0], ptap[4:0]});
            @(posedge clk); #1;
            wr_en = (c != 0); wr_addr = 4'd3; wr_data = 16'(c);
            @(posedge clk); #1;
            wr_en = 1'b1; wr_addr = 4'd5; wr_data = 16'({{2{ofs[5]}}, ofs[5:0]});
            @(posedge clk); #1;
            wr_addr = 4'd0; wr_data = {10'd0, 1'b1, tofs, tpre, 1'b1, 2'b01};
            @(posedge clk); #1;
            wr_en = 1'b0;
        end
    endtask

    // Updates until lock rises (or `limit`): returns the count, -1 if none.
    task automatic wait_lock(input int limit, output int n);
        n = -1;
        for (int i = 0; i < limit; i++) begin
            @(negedge clk); #2;
            if (lock) begin n = i + 1; break; end
        end
    endtask

    // Lock window statistics over `win` updates: fine pk-pk, longest run of
    // equal signs, tap changes, mean phase (ps).
    task automatic lock_stats(input int win, output int pp, output int rmax, output int tch,
                              output real ph_mean);
        int fmin, fmax, run, tap0;
        bit s_last;
        real acc = 0.0;
        @(negedge clk); #2;
        fmin = int'(fine); fmax = int'(fine); tap0 = int'(tap);
        s_last = sign; run = 1; rmax = 1; tch = 0;
        for (int i = 0; i < win; i++) begin
            @(negedge clk); #2;
            if (int'(fine) < fmin) fmin = int'(fine);
            if (int'(fine) > fmax) fmax = int'(fine);
            if (int'(tap) != tap0) tch++;
            if (sign == s_last) run++; else run = 1;
            if (run > rmax) rmax = run;
            s_last = sign;
            acc += phase_of(tau_of(int'(tap), int'(fine)), 1'b0);
        end
        pp = fmax - fmin;
        ph_mean = acc / real'(win);
    endtask

    // A run of the states' sequence: true if state `s` is seen within n updates.
    task automatic wait_state(input int s, input int limit, output bit seen);
        seen = 0;
        for (int i = 0; i < limit; i++) begin
            @(negedge clk); #2;
            if (st == s) begin seen = 1; break; end
        end
    endtask

    // CARRY against the plant at the tap in place: a measured step within one
    // code and one DAC code of its own C, an unmeasured one the other's C, or
    // `keep` when neither was measured. Returns the steps measured.
    task automatic c_check(input string tag, input int keep, output int nmeas);
        int d, k, cb, ca;
        bit vb, va;
        real tol;
        k = int'(tap);
        rd(3, d);
        cb = d & 63; ca = (d >> 8) & 63; vb = d[6]; va = d[14];
        tol = 1.0 + 1.0 / (kc * lsb) + 0.01;
        nmeas = int'(vb) + int'(va);
        if (vb && k > 0)
            check(fabs(real'(cb) - steps[k - 1] / lsb) < tol,
                  $sformatf("%s: C below tap %0d is %0d, step %0.2f codes", tag, k, cb, steps[k - 1] / lsb));
        if (va && k < 31)
            check(fabs(real'(ca) - steps[k] / lsb) < tol,
                  $sformatf("%s: C above tap %0d is %0d, step %0.2f codes", tag, k, ca, steps[k] / lsb));
        if (!vb) check(cb == (va ? ca : keep), $sformatf("%s: unmeasured C below is %0d", tag, cb));
        if (!va) check(ca == (vb ? cb : keep), $sformatf("%s: unmeasured C above is %0d", tag, ca));
    endtask

    // Moves the plant's zero at tap k to fine code z, half an LSB an update
    // (the loop follows without a run of 8 equal signs), then settles.
    task automatic zero_to(input int k, input real z);
        real ph;
        ph = phase_of(t0 + cum(k) + lsb * z + skew, 1'b0);
        while (fabs(ph) > lsb / 2.0) begin
            skew = skew - ((ph > 0.0) ? lsb / 2.0 : -lsb / 2.0);
            @(negedge clk); #2;
            ph = phase_of(t0 + cum(k) + lsb * z + skew, 1'b0);
        end
        skew = skew - ph;
        wait_updates(6);
        #2;
    endtask

    // RV33: locked at tap k, a carry (up from fine 63, down from fine 0) on
    // the update where the re-trim (retrim = 1) or the monitor's start falls
    // due. Checks the carry's codes against the plant's step, the entry one
    // update later with those codes, the C window at the new tap and the
    // first edge of the next carry, back across the same step.
    task automatic carry_on_entry(input bit retrim, input bit up);
        int k, k2, d, cb, ca, u_due, t_re, t_tap, t_fine, s_prev;
        bit vb, va, seen;
        real c_true, tol, ph;
        string tag;
        if (up) tag = "carry up"; else tag = "carry down";
        if (retrim) tag = {tag, " on the re-trim's update"}; else tag = {tag, " on the monitor start's update"};
        tol = 1.0 + 1.0 / (kc * lsb) + 0.01;
        k = int'(tap);
        rd(3, d);
        check(lock && (up ? d[14] : d[6]) && k > 0 && k < 31,
              $sformatf("%s: not locked at tap %0d with the step to cross measured", tag, k));
        c_true = (up ? steps[k] : steps[k - 1]) / lsb;

        if (retrim) begin
            // fine holds for the 9 updates of a re-trim's entry and trim, so
            // the code on the update before the next one due alternates
            // between odd and even from one period to the next: 63 needs odd,
            // 0 even
            u_due = -1;
            for (int p = 0; p < 3 && u_due < 0; p++) begin
                seen = 0; s_prev = st;
                for (int i = 0; i < 300 && !seen; i++) begin
                    @(negedge clk); #2;
                    if (st == S_TRIM && s_prev == S_TRACK && lock) seen = 1;
                    s_prev = st;
                end
                t_re = updates;
                wait_state(S_TRACK, 20, seen);
                if ((((int'(fine) + t_re + 263 - updates) % 2) == 1) == up) u_due = t_re + 263;
            end
            check(u_due > 0, $sformatf("%s: no re-trim period with the code's parity", tag));
            zero_to(k, up ? 62.5 : 0.5);
            while (updates < u_due) begin @(negedge clk); #2; end
        end else begin
            // re-trims off, so none falls on the case's updates
            wr(0, 'h21);
            zero_to(k, up ? 62.5 : 0.5);
            for (int i = 0; i < 4 && int'(fine) != (up ? 63 : 0); i++) begin @(negedge clk); #2; end
            // mon_start written at the second edge from here, taken at the third
            wr(0, 'h23);
            @(negedge clk); #2;
        end

        // the decision for the entry's update: the carry
        check(st == S_TRACK && int'(tap) == k && int'(fine) == (up ? 63 : 0),
              $sformatf("%s: not at tap %0d, fine %0d on the update before", tag, k, up ? 63 : 0));
        force_sign = up ? 0 : 1;
        @(negedge clk); #2;
        force_sign = -1;
        t_tap = int'(tap); t_fine = int'(fine);
        check(st == S_TRACK && t_tap == (up ? k + 1 : k - 1)
              && fabs(real'(t_fine) - (up ? 63.0 - c_true : c_true)) < tol,
              $sformatf("%s: codes %0d/%0d in state %0d, the plant's step %0.2f codes", tag, t_tap, t_fine, st, c_true));
        @(negedge clk); #2;
        check(st == (retrim ? S_TRIM : S_MV) && int'(tap) == t_tap && int'(fine) == t_fine,
              $sformatf("%s: state %0d, codes %0d/%0d one update later, not the entry with %0d/%0d",
                        tag, st, tap, fine, t_tap, t_fine));

        // back to tracking (the monitor: relocked)
        if (retrim) wait_state(S_TRACK, 20, seen);
        else wait_lock(400, d);
        check(lock, $sformatf("%s: not locked after the entry", tag));

        // the C window at the tap in place, against the plant
        k2 = int'(tap);
        rd(3, d);
        cb = d & 63; ca = (d >> 8) & 63; vb = d[6]; va = d[14];
        check(up ? vb : va, $sformatf("%s: the step crossed is not marked measured at tap %0d", tag, k2));
        if (vb && k2 > 0)
            check(fabs(real'(cb) - steps[k2 - 1] / lsb) < tol,
                  $sformatf("%s: C below tap %0d is %0d, step %0.2f codes", tag, k2, cb, steps[k2 - 1] / lsb));
        if (va && k2 < 31)
            check(fabs(real'(ca) - steps[k2] / lsb) < tol,
                  $sformatf("%s: C above tap %0d is %0d, step %0.2f codes", tag, k2, ca, steps[k2] / lsb));

        // the next carry, back across the step: its first edge within 2 LSB
        // (0.5 allowed for the drift of one update)
        seen = 0;
        for (int i = 0; i < 400 && !seen; i++) begin
            @(negedge clk); #2;
            if (int'(tap) != k2) seen = 1;
            else skew = skew + (up ? lsb / 2.0 : -lsb / 2.0);
        end
        ph = phase_of(tau_of(int'(tap), int'(fine)), 1'b0) / lsb;
        check(seen && int'(tap) == (up ? k2 - 1 : k2 + 1) && ph <= 2.5 && ph >= -2.5,
              $sformatf("%s: next carry %0d -> %0d, first edge %0.2f LSB off", tag, k2, tap, ph));
        $display("%s: codes %0d/%0d, next carry %0d -> %0d, first edge %0.2f LSB", tag, t_tap, t_fine, k2, tap, ph);
        if (!retrim) wr(0, 'h25);
    endtask

    // ---------------------------------------------------------- sequence
    int n, d, pp, rmax, tch, lock_max = 0, lat1_pp = 0, lat1_run = 0;
    real phm;
    bit seen, lk_low;
    int rtap, rfine, tc_before, v_exp, v0_exp, mon_start_u;
    int c_cases = 0, c_neighbours = 0, c_flagged = 0, gauss_strict = 0, gauss_est = 0;
    real gauss_est_max = 0.0;

    initial begin : bench
        set_plant(1250.0, 900.0, 3.0, 90.0, 0);

        // ---- 1. reset defaults and the register port
        do_reset(0, 0, 0, 1, 32, 0, 0);
        rd(0, d); check(d == 'h25, $sformatf("CTRL reset value %h, not 0025", d));
        rd(3, d); check(d == (30 << 8 | 30), "CARRY reset value not 30 below and above");
        rd(4, d); check(d == (32 << 5 | 1), "PRESET reset value not tap 1, fine 32");
        rd(6, d); check(d == 'h8080, "TRIM reset value not 128/128");

        // ---- 2. start-up on the 800 MHz tt plant: settle, rising trim,
        //      search, C, lock (latency 0); lock time budget 168 updates
        latency = 0; exact = 1;
        wait_lock(300, n);
        check(n > 0 && n <= 168, $sformatf("start-up: lock after %0d updates (budget 168)", n));
        if (n > lock_max) lock_max = n;
        rd(3, d); check((d & 63) >= 29 && (d & 63) <= 31 && ((d >> 8) & 63) >= 29 && ((d >> 8) & 63) <= 31,
                        $sformatf("start-up: C measured %0d below, %0d above, plant 30", d & 63, (d >> 8) & 63));
        rd(6, d); check((d & 255) == 128 && (d >> 8) == sar_trim(0), "start-up: TRIM before/after");
        rd(1, d); check(((d >> 6) & 3) == 0, "start-up: C unmeasured or search failed");
        lock_stats(32, pp, rmax, tch, phm);
        check(pp <= 2 && rmax == 1 && tch == 0, $sformatf("start-up lock, latency 0: pk-pk %0d, sign runs %0d, tap changes %0d", pp, rmax, tch));
        check(phm > -2.0 * lsb && phm < 2.0 * lsb, $sformatf("start-up lock: mean phase %0.1f ps", phm));
        rd(2, d); check((d & 31) == int'(tap) && ((d >> 5) & 63) == int'(fine), "CODES register differs from the outputs");
        $display("start-up: lock after %0d updates, pk-pk %0d codes, mean phase %0.2f ps", n, pp, phm);

        // ---- 3. carries in both directions: the spine delay drifts by one
        //      LSB every 2 updates, 70 LSB up, then back down
        exact = 0;
        carries_up = 0; carries_dn = 0;
        for (int i = 0; i < 140; i++) begin @(negedge clk); if (i % 2 == 0) skew = skew - lsb; end
        for (int i = 0; i < 280; i++) begin @(negedge clk); if (i % 2 == 0) skew = skew + lsb; end
        for (int i = 0; i < 140; i++) begin @(negedge clk); if (i % 2 == 0) skew = skew - lsb; end
        wait_updates(40);
        check(carries_up >= 1 && carries_dn >= 1, $sformatf("carries: %0d up, %0d down while drifting", carries_up, carries_dn));
        check(lock, "carries: not locked after the drift");

        // ---- 4. a step of the spine delay (-100 ps): 8 equal signs, lol,
        //      relock without reset
        lol_rises = 0;
        skew = skew - 100.0;
        wait_updates(12);
        check(lol && !lock, "spine step: no loss of lock after 8 equal signs");
        wait_lock(120, n);
        check(n > 0 && !lol, "spine step: no relock (or lol still high)");

        // ---- 5. reference gap of 20 updates while locked: lol, watchdog,
        //      relock without reset
        wd_count = 0;
        gap = 1;
        wait_updates(20);
        check(lol && !lock && wd_count >= 1, "reference gap: no lol / watchdog");
        gap = 0;
        wait_lock(200, n);
        check(n > 0 && !lol, $sformatf("reference gap: no relock within 200 updates (%0d)", n));
        rd(1, d); check((d >> 10) >= 2, "STATUS: loss-of-lock events not counted");
        wait_updates(5);

        // ---- 6. the monitor while locked (case 4): lock low from its start
        //      until relocked with the rising trim; results in registers
        exact = 1;
        rtap = int'(tap); rfine = int'(fine);
        wr(0, 'h27);                        // start, mon_start, retrim_en, wd_en
        @(negedge clk); @(negedge clk); #2;     // taken at the edge after the write
        check(st == S_MV && !lock, "monitor: did not start while locked, or lock high");
        rtap = int'(tap); rfine = int'(fine);
        mon_start_u = updates;
        v_exp = sar_mon(0, rtap, rfine); v0_exp = sar_mon(1, rtap, rfine);
        lk_low = 1; seen = 0;
        for (int i = 0; i < 400; i++) begin
            @(negedge clk); #2;
            if (st == S_TRACK) seen = 1;
            if (lock) break;
            if (st == S_TRIM && pol == 1'b0 && !seen) lk_low = lk_low & !lock;
        end
        check(lock && seen && lk_low, "monitor: no relock to the rising edge after the sequence");
        $display("monitor_updates = %0d", updates - mon_start_u);
        rd(7, d); check((d & 255) == v_exp && (d >> 8) == v0_exp,
                        $sformatf("monitor: V/V0 %0d/%0d, plant %0d/%0d", d & 255, d >> 8, v_exp, v0_exp));
        rd(8, d);
        begin
            int g1, g2, dn;
            dn = (v_exp > v0_exp) ? 1 : 0;
            g1 = sar_mon(0, rtap, (dn != 0) ? rfine - 8 : rfine + 8);
            g2 = sar_mon(0, rtap, (dn != 0) ? rfine - 16 : rfine + 16);
            check((d & 255) == g1 && (d >> 8) == g2, $sformatf("monitor: G codes %0d/%0d, plant %0d/%0d", d & 255, d >> 8, g1, g2));
        end
        rd(9, d);
        begin
            real phf;
            phf = phase_of(tau_of(d & 31, (d >> 5) & 63), 1'b1);
            check(phf <= lsb * 1.01 + 1.0 && phf >= -2.0 * lsb - 1.0,
                  $sformatf("monitor: falling lock %0d/%0d is %0.1f ps off the falling edge", d & 31, (d >> 5) & 63, phf));
        end
        rd(10, d);
        check((d & 255) == sar_trim(1) && ((d >> 8) & 63) >= 29 && ((d >> 8) & 63) <= 31,
              $sformatf("monitor: MON_T falling trim %0d (plant %0d), C %0d (plant 30)", d & 255, sar_trim(1), (d >> 8) & 63));
        rd(11, d);
        begin
            int half;
            half = ((d & 2048) != 0) ? (d & 4095) - 4096 : (d & 4095);
            check((d & 'h8000) != 0 && (half - 625.0 / lsb) <= 3.0 && (half - 625.0 / lsb) >= -3.0,
                  $sformatf("monitor: half period %0d codes, plant %0.1f", half, 625.0 / lsb));
            $display("monitor: half period %0d fine codes (plant %0.1f)", half, 625.0 / lsb);
        end

        // ---- 6b. the watchdog during the monitor's falling trim: back to a
        //      search with the rising trim, relock
        wr(0, 'h27);
        seen = 0;
        for (int i = 0; i < 120 && !seen; i++) begin @(negedge clk); #2; if (trim && pol) seen = 1; end
        check(seen, "monitor: no falling trim");
        wd_count = 0;
        line_dead = 1;
        for (int i = 0; i < 10 && wd_count == 0; i++) @(negedge clk);
        line_dead = 0;
        check(wd_count == 1, "monitor: no watchdog preset during the falling trim");
        wait_lock(200, n);
        check(n > 0 && !pol, "monitor: no relock after a watchdog during the falling trim");
        lock_stats(16, pp, rmax, tch, phm);
        check(phm > -2.0 * lsb && phm < 2.0 * lsb, $sformatf("monitor abort: relocked %0.1f ps off the rising edge", phm));

        // ---- 7. periodic re-trim while locked (case 5): the SA1 offset
        //      drifts by 6 codes; within 256 updates a trim runs with the
        //      codes held and lock held high, and takes the drift up
        sa1 = sa1 + 6.0;
        exact = 1;
        rd(6, tc_before);
        seen = 0; lk_low = 0;
        for (int i = 0; i < 300; i++) begin
            @(negedge clk); #2;
            if (trim) seen = 1;
            if (!lock) lk_low = 1;
            if (seen && !trim) break;
        end
        check(seen && !lk_low, "re-trim: no trim within 300 locked updates, or lock fell");
        rd(6, d);
        check((d & 255) == (tc_before >> 8) && (d >> 8) == sar_trim(0),
              $sformatf("re-trim: TRIM before/after %0d/%0d, expected %0d/%0d", d & 255, d >> 8, tc_before >> 8, sar_trim(0)));
        retrims = 0;
        for (int i = 0; i < 300 && retrims < 1; i++) @(negedge clk);
        check(retrims == 1 && lock, "re-trim: no second re-trim 264 updates later, or lock lost");
        wait_updates(40);
        check(lock, "re-trim: lock lost after the re-trim");
        lock_stats(32, pp, rmax, tch, phm);
        check(phm > -2.0 * lsb && phm < 2.0 * lsb, $sformatf("re-trim: mean phase %0.1f ps after", phm));

        // ---- 8. watchdog (DR3): the line's output stops for 6 updates
        //      then (again locked) stops until the preset and restarts at
        //      once: one preset only (the hold-off covers the synchroniser)
        wd_count = 0;
        line_dead = 1;
        wait_updates(6);
        line_dead = 0;
        check(wd_count >= 1, "watchdog: no wd_pre");
        wait_lock(200, n);
        check(n > 0, "watchdog: no relock");
        wd_count = 0;
        line_dead = 1;
        for (int i = 0; i < 10 && wd_count == 0; i++) @(negedge clk);
        line_dead = 0;
        wait_updates(10);
        check(wd_count == 1, $sformatf("watchdog: %0d presets for a line that restarted after the first", wd_count));
        wait_lock(200, n);
        check(n > 0, "watchdog: no relock after the restart");

        // ---- 9. underflow (N + 1): the delay grows until tap 0, fine 0 is
        //      still late; a new search finds the next rising edge
        exact = 1;
        set_plant(1250.0, 1150.0, 3.0, 90.0, 0);   // zero at tap 1
        do_reset(0, 0, 0, 1, 32, 0, 0);
        wait_lock(300, n);
        check(n > 0 && tap <= 5'd2, $sformatf("underflow: no lock near tap 1 first (tap %0d)", tap));
        exact = 0;
        lol_rises = 0;
        for (int i = 0; i < 400 && st != S_SEARCH; i++) begin @(negedge clk); skew = skew + lsb; end
        check(st == S_SEARCH && lol, "underflow: no new search with lol at tap 0, fine 0");
        exact = 1;
        wait_lock(300, n);
        check(n > 0 && phase_of(tau_of(int'(tap), int'(fine)), 0) < 2.0 * lsb
              && phase_of(tau_of(int'(tap), int'(fine)), 0) > -2.0 * lsb
              && tau_of(int'(tap), int'(fine)) > 1.5 * t_per,
              "underflow: no lock at the next rising edge (N + 1)");

        // ---- 10. overflow: test mode a, preset tap 31 fine 58 with the zero
        //      below; tracking runs up off the end, a search follows, no wrap
        set_plant(1250.0, 700.0, 3.0, 60.0, 0);
        skew = 0.0;
        exact = 0;
        do_reset(1, 1, 0, 31, 58, 30, 0);
        // the zero at tap 31 fine 58 lies at tau 2738+174 = 2.33 T: early
        skew = -0.3 * t_per;
        wait_state(S_TRACK, 40, seen);
        check(seen && tap == 5'd31 && fine == 6'd58, "test mode a: tracking does not start at the preset");
        wait_state(S_SEARCH, 20, seen);
        check(seen, "overflow: no new search past tap 31, fine 63");
        exact = 1;
        wait_lock(300, n);
        check(n > 0, "overflow: no lock after the new search");

        // ---- 11. a plant that starts near the falling edge: tap 0 lies
        //      just before it (late), the search passes the high->low change
        //      and stops at the rising edge
        exact = 1;
        set_plant(1250.0, 625.0 - 80.0 - 40.0 - 96.0, 3.0, 90.0, 0);
        search_checks = 0;
        do_reset(0, 0, 0, 1, 32, 0, 0);
        wait_lock(300, n);
        check(n > 0 && search_checks >= 1, "falling-edge start: no lock");
        lock_stats(16, pp, rmax, tch, phm);
        check(phm > -2.0 * lsb && phm < 2.0 * lsb, $sformatf("falling-edge start: locked %0.1f ps off the rising edge", phm));

        // ---- 12. latency 1 (DR1's failing case, printed): lock from the
        //      preset codes 10 LSB off; the limit cycle is 3 codes
        latency = 1; exact = 0;
        set_plant(1250.0, 900.0, 3.0, 90.0, 0);
        do_reset(1, 1, 0, 4, 12, 30, 0);
        wait_updates(90);
        lock_stats(32, pp, rmax, tch, phm);
        lat1_pp = pp; lat1_run = rmax;
        $display("latency 1: fine pk-pk %0d codes, sign runs up to %0d", pp, rmax);
        check(tch == 0, "latency 1: tap changes in the limit cycle");
        latency = 0;
        do_reset(1, 1, 0, 4, 12, 30, 0);
        wait_updates(90);
        lock_stats(32, pp, rmax, tch, phm);
        check(pp <= 1 && rmax == 1 && lock, $sformatf("latency 0 from the preset: pk-pk %0d, runs %0d, lock %b", pp, rmax, lock));

        // ---- 13. test modes a and b: the lock placed across fine 31/32 by a
        //      trim-code offset. Untrimmed, the zero lies at fine 31.8 (tap 3);
        //      an offset of -3 codes (1.5 ps at kc = 2) moves it to 31.3, so the
        //      limit cycle runs 31/32 (the lock bench's DR2 and RV16 placement)
        exact = 1;
        set_plant(1250.0, 900.0, 3.0, 90.0, 0);
        skew = -(900.0 + 3.0 * 90.0 + 32.0 * 3.0 - 1250.0);
        do_reset(1, 1, 1, 3, 20, 30, 61);                      // offset -3
        wait_state(S_TRACK, 40, seen);
        check(seen && tap == 5'd3 && fine == 6'd20, "test mode a: tracking does not start at the preset 3/20");
        wait_lock(200, n);
        check(n > 0, "test mode b: no lock");
        rd(6, d);
        check((d >> 8) == sar_trim(0) - 3, "test mode b: trim result without the offset");
        begin
            int f31, f32, other;
            f31 = 0; f32 = 0; other = 0;
            for (int i = 0; i < 16; i++) begin
                @(negedge clk); #2;
                if (tap == 5'd3 && fine == 6'd31) f31++;
                else if (tap == 5'd3 && fine == 6'd32) f32++;
                else other++;
            end
            check(f31 > 4 && f32 > 4 && other == 0,
                  $sformatf("test mode b: limit cycle not across 31/32 (31: %0d, 32: %0d, other: %0d)", f31, f32, other));
            $display("test modes: lock at tap 3, fine 31 x%0d, 32 x%0d", f31, f32);
        end
        // saturation of the offset
        do_reset(1, 1, 1, 3, 20, 30, 32);               // offset -32
        sa1 = 100.0;                                           // SA result near 0
        wait_state(S_TRACK, 40, seen);
        rd(6, d);
        check((d >> 8) == 0, "test mode b: offset result not saturated at 0");
        sa1 = -8.0;

        // ---- 14. stop and start through CTRL
        set_plant(1250.0, 900.0, 3.0, 90.0, 0);
        do_reset(0, 0, 0, 1, 32, 0, 0);
        wait_updates(30);
        wr(0, 'h24);                                       // start = 0
        @(negedge clk); @(negedge clk); #2;
        check(st == S_IDLE && tap == 5'd1 && fine == 6'd32 && !trim, "stop: not IDLE with the reset codes");
        wr(0, 'h65);                                       // start, fast
        begin
            int ns;
            ns = 0;
            for (int i = 0; i < 6; i++) begin @(negedge clk); #2; if (st == S_SETTLE) ns++; end
            check(ns == 1, $sformatf("fast: settle of %0d updates, not 1", ns));
        end
        wait_lock(200, n);
        check(n > 0, "start: no lock after a restart");
        wr(0, 'h25);

        // ---- 15a. C = 38 (fine span 1.66 steps): the zero at tap k high
        //      (z(k-1) past 63) and below fine 0: SA1's threshold placed at
        //      an anchor brings the pair into the fine range
        for (int t = 0; t < 2; t++) begin
            exact = 1;
            set_plant(1250.0, 900.0, 3.0, 114.0, 0);           // C = 38
            // zero at tap 3: fine 28 (t = 0) or fine -3, i.e. tap 2, fine 35 (t = 1)
            skew = 1250.0 - (900.0 + 3.0 * 114.0 + 3.0 * ((t == 0) ? 28.25 : -2.75));
            do_reset(0, 0, 0, 1, 32, 0, 0);
            wait_lock(200, n);
            check(n > 0, $sformatf("C = 38, case %0d: no lock", t));
            c_check($sformatf("C = 38, case %0d", t), 30, d);
            check(d >= 1, $sformatf("C = 38, case %0d: no step measured", t));
            rd(1, d); check(((d >> 6) & 1) == 0, $sformatf("C = 38, case %0d: C unmeasured", t));
        end

        // ---- 15b. the lock rule: a code drifting one step in five with
        //      sign changes every 3 updates (spread beyond +-2 of the mean),
        //      and runs of 4 equal signs with a 4-code spread, never lock
        exact = 0;
        set_plant(1250.0, 900.0, 3.0, 90.0, 0);
        do_reset(1, 1, 0, 3, 10, 30, 0);
        wait_state(S_TRACK, 40, seen);
        seen = 0;
        for (int i = 0; i < 50; i++) begin
            // UP UP UP DOWN DOWN: +1 in 5; every 16-update block spreads more
            // than +-2 codes about its mean (and within +-3)
            force_sign = (i % 5 >= 3) ? 1 : 0;
            @(negedge clk); #2; if (lock) seen = 1;
        end
        for (int i = 0; i < 48; i++) begin
            force_sign = ((i / 4) % 2 == 0) ? 0 : 1;           // runs of 4
            @(negedge clk); #2; if (lock) seen = 1;
        end
        force_sign = -1;
        check(!seen, "lock rule: locked on a drifting code or on runs of 4 equal signs");
        wait_lock(100, n);
        check(n > 0, "lock rule: no lock once the plant answers");

        // ---- 15. random plants: period 500-800 MHz, tau0, LSB, step with
        //      +-3 % spread, offsets; each locks within 168 updates at the
        //      rising edge
        for (int t = 0; t < 10; t++) begin
            real per, st0, l, tz;
            per = 1250.0 + 750.0 * real'(rnd(101)) / 100.0;
            l = 2.0 + 2.5 * real'(rnd(101)) / 100.0;
            st0 = l * (28.0 + real'(rnd(12)));
            tz = 600.0 + real'(rnd(400));
            set_plant(per, tz, l, st0, 3);
            sa1 = real'(rnd(31) - 15); sa2 = real'(rnd(31) - 15);
            ptrim0 = real'(rnd(5)) - 2.0; ptrim1 = real'(rnd(5)) - 2.0;
            exact = 1;
            do_reset(0, 0, 0, 1, 32, 0, 0);
            wait_lock(300, n);
            check(n > 0 && n <= 168, $sformatf("random plant %0d: lock after %0d updates", t, n));
            c_check($sformatf("random plant %0d", t), 30, d);
            rd(1, d); check(((d >> 6) & 1) == 0, $sformatf("random plant %0d: C unmeasured", t));
            if (n > lock_max) lock_max = n;
            lock_stats(32, pp, rmax, tch, phm);
            check(pp <= 2 && rmax <= 2 && tch == 0, $sformatf("random plant %0d: pk-pk %0d runs %0d taps %0d", t, pp, rmax, tch));
            check(phm - ptrim0 > -2.0 * l && phm - ptrim0 < 2.0 * l,
                  $sformatf("random plant %0d: locked %0.1f ps off the rising edge", t, phm));
            // the monitor on the first four plants: the falling lock within
            // 2 LSB of the falling edge, relock to the rising edge
            if (t < 4) begin
                wr(0, 'h27);
                seen = 0;
                for (int i = 0; i < 400; i++) begin
                    @(negedge clk); #2;
                    if (st == S_MV) seen = 1;
                    if (seen && lock) break;
                end
                check(seen && lock, $sformatf("random plant %0d: no monitor run, or no relock after it", t));
                rd(9, d);
                begin
                    real phf;
                    phf = phase_of(tau_of(d & 31, (d >> 5) & 63), 1'b1) - ptrim1;
                    check(phf <= 2.0 * l + 1.0 && phf >= -2.0 * l - 1.0,
                          $sformatf("random plant %0d: falling lock %0d/%0d %0.1f ps off", t, d & 31, (d >> 5) & 63, phf));
                end
            end
        end
        sa1 = -8.0; sa2 = 5.0; ptrim0 = 0.0; ptrim1 = 0.0;

        // ---- 16. C of 28-50 at every zero position of tap 3, with SA1's
        //      rising trim mid-scale and near both rails (vz 12 and 227),
        //      and ramps of 3 and 12 codes a fine code: the step k-1 -> k is
        //      measured wherever a threshold on codes 1..254 reaches it, and
        //      flagged where none does
        for (int r = 0; r < 5; r++) begin
            for (int ci = 0; ci < 5; ci++) begin
                int cn, room, nm;
                real z;
                cn = (ci == 0) ? 28 : (ci == 1) ? 34 : (ci == 2) ? 40 : (ci == 3) ? 45 : 50;
                if (r > 0 && ci != 1 && ci != 4) continue;
                for (z = 32.37 - real'(cn); z < 32.0; z = z + 1.0) begin
                    exact = 1;
                    set_plant(1250.0, 900.0, 3.0, 3.0 * real'(cn), 0);
                    vz = (r == 1) ? 12.0 : (r == 2) ? 227.0 : 128.0;
                    if (r >= 3) kc = ((r == 3) ? 3.0 : 12.0) / lsb;
                    skew = 1250.0 - (900.0 + cum(3) + 3.0 * z);
                    do_reset(0, 0, 0, 1, 32, 0, 0);
                    wr(0, 'h65);
                    wait_state(S_MEAS, 60, seen);
                    if (seen) wait_state(S_TRACK, 90, seen);
                    check(seen && found_tap == 3, $sformatf("C %0d, zero %0.2f: no measurement at tap 3", cn, z));
                    room = central_room(3, t_after);
                    rd(1, d);
                    if (room == 1) check(((d >> 6) & 1) == 0,
                                         $sformatf("C %0d, zero %0.2f, trim %0d: C unmeasured with room", cn, z, t_after));
                    if (room == 0) check(((d >> 6) & 1) == 1,
                                         $sformatf("C %0d, zero %0.2f, trim %0d: no room, not flagged", cn, z, t_after));
                    c_check($sformatf("C %0d, zero %0.2f, trim %0d", cn, z, t_after), 30, nm);
                    c_cases++;
                    c_neighbours += nm;
                    if (((d >> 6) & 1) != 0) c_flagged++;
                end
            end
        end
        vz = 128.0;

        // ---- 17. Gaussian coarse steps (sigma 2.68 %, fixed seed), C about
        //      30, 40 and 50: start-up, then the spine delay drifts a quarter
        //      LSB an update over 3 taps up, 6 down and 3 up again; the first
        //      edge after every carry across a measured or corrected step
        //      within 2 LSB
        for (int g = 0; g < 3; g++) begin
            real cn;
            int nm;
            cn = 30.0 + 10.0 * real'(g);
            set_plant(1250.0, 400.0, 3.0, 3.0 * cn, 0);
            set_gauss(3.0 * cn, 0.0268);
            exact = 1;
            do_reset(0, 0, 0, 1, 32, 0, 0);
            wait_lock(300, n);
            check(n > 0, $sformatf("Gaussian steps, C %0.0f: no lock", cn));
            c_check($sformatf("Gaussian steps, C %0.0f", cn), 30, nm);
            exact = 0; edge_check = 1; edge_slack = 0.5;
            for (int i = 0; i < 12 * int'(cn); i++) begin @(negedge clk); skew = skew - lsb / 4.0; end
            for (int i = 0; i < 24 * int'(cn); i++) begin @(negedge clk); skew = skew + lsb / 4.0; end
            for (int i = 0; i < 12 * int'(cn); i++) begin @(negedge clk); skew = skew - lsb / 4.0; end
            wait_updates(20);
            edge_check = 0;
            check(lock, $sformatf("Gaussian steps, C %0.0f: not locked after the drift", cn));
        end
        // a step measured or corrected once keeps its C while it lies
        // within four steps of the tap, so its later crossings count here
        check(edge_strict >= 18, $sformatf("Gaussian steps: %0d carries across measured steps", edge_strict));
        gauss_strict = edge_strict; gauss_est = edge_est; gauss_est_max = edge_est_max;

        // ---- 17b. the correction after a carry: steps of C = 40 with the
        //      two beyond the measured ones 4 codes long (above) and short
        //      (below); their first crossings land about 4 LSB off, every
        //      later crossing within 2 LSB
        begin
            int lt, nm, strict0;
            set_plant(1250.0, 400.0, 3.0, 120.0, 0);
            exact = 1;
            do_reset(0, 0, 0, 1, 32, 0, 0);
            wait_lock(300, n);
            check(n > 0, "correction: no lock");
            lt = int'(tap);
            steps[lt + 1] = 132.0;
            steps[lt - 2] = 108.0;
            strict0 = edge_strict;
            exact = 0; edge_check = 1; edge_slack = 0.5;
            for (int r = 0; r < 2; r++) begin
                for (int i = 0; i < 480; i++) begin @(negedge clk); skew = skew - lsb / 4.0; end
                for (int i = 0; i < 960; i++) begin @(negedge clk); skew = skew + lsb / 4.0; end
                for (int i = 0; i < 480; i++) begin @(negedge clk); skew = skew - lsb / 4.0; end
            end
            wait_updates(20);
            edge_check = 0;
            check(edge_strict - strict0 >= 6, $sformatf("correction: %0d carries across corrected steps", edge_strict - strict0));
        end

        // ---- 18. a railed trim: SA1's offset beyond the DAC (+-300 codes):
        //      the trim ends on code 0 (255), STATUS trim_railed; the loop
        //      runs on with the railed code and locks off the edge
        for (int t = 0; t < 2; t++) begin
            exact = 0;
            set_plant(1250.0, 900.0, 3.0, 90.0, 0);
            sa1 = (t == 0) ? 300.0 : -300.0;
            do_reset(0, 0, 0, 1, 32, 0, 0);
            wait_state(S_SEARCH, 40, seen);
            rd(1, d);
            check(seen && ((d >> 8) & 1) == 1, $sformatf("railed trim %0d: not flagged", t));
            rd(6, d);
            check((d >> 8) == ((t == 0) ? 0 : 255), $sformatf("railed trim %0d: code %0d", t, d >> 8));
            wait_lock(300, n);
            rd(1, d);
            check(n > 0 && ((d >> 8) & 1) == 1, $sformatf("railed trim %0d: no lock on the railed code, or flag cleared", t));
        end
        sa1 = -8.0;
        do_reset(0, 0, 0, 1, 32, 0, 0);
        wait_state(S_SEARCH, 40, seen);
        rd(1, d);
        check(((d >> 8) & 1) == 0, "railed trim: flag still set after a trim off the rails");

        // ---- 19. an unmeasurable C: a ramp of 40 codes a fine code, C = 45,
        //      the zero at tap 3 fine 25: every anchor rails, so STATUS
        //      c_unmeasured; the loop tracks from the zero on the last good
        //      C (33, written before the start)
        begin
            int nm;
            exact = 1;
            set_plant(1250.0, 900.0, 3.0, 135.0, 0);
            kc = 40.0 / lsb;
            skew = 1250.0 - (900.0 + cum(3) + 3.0 * 25.37);
            do_reset(1, 0, 0, 1, 32, 33, 0);
            wait_lock(300, n);
            rd(1, d);
            check(n > 0 && ((d >> 6) & 1) == 1, $sformatf("unmeasurable C: lock %0d, STATUS %h", n, d));
            c_check("unmeasurable C", 33, nm);
            check(nm == 0, "unmeasurable C: a step reads as measured");
        end

        // ---- 20. a search with no rising edge: every tap early (a line too
        //      short for the period), then every tap late: STATUS
        //      search_fail, the search repeats from tap 0, no lock; the
        //      edge back: found, flag cleared, lock
        exact = 0;
        set_plant(1250.0, 900.0, 3.0, 90.0, 0);
        do_reset(0, 0, 0, 1, 32, 0, 0);
        wait_state(S_SEARCH, 40, seen);
        for (int t = 1; t >= 0; t--) begin
            force_sign = t;
            seen = 0;
            for (int i = 0; i < 80; i++) begin
                @(negedge clk); #2;
                if (st != S_SEARCH || lock) seen = 1;
            end
            rd(1, d);
            check(!seen && ((d >> 7) & 1) == 1, $sformatf("no rising edge (sign %0d): not flagged, or left the search", t));
        end
        // released at tap 31, so the next pass starts afresh from tap 0
        for (int i = 0; i < 40 && tap != 5'd31; i++) @(negedge clk);
        force_sign = -1;
        wait_lock(200, n);
        rd(1, d);
        check(n > 0 && ((d >> 7) & 1) == 0, "no rising edge: no lock once the edge is back, or flag still set");

        // ---- 21. a carry on the update where a re-trim or the monitor's
        //      start falls due (RV33), up and down: the entry waits one
        //      update. Steps alternate 30 and 36 codes, so a C window one
        //      step off lands the next carry 6 LSB away.
        for (int c = 0; c < 4; c++) begin
            exact = 0;
            set_plant(1250.0, 900.0, 3.0, 90.0, 0);
            for (int i = 0; i < 32; i++) steps[i] = (i % 2 == 0) ? 90.0 : 108.0;
            skew = t_per - (t0 + cum(3) + lsb * 25.4);
            do_reset(0, 0, 0, 1, 32, 0, 0);
            wait_lock(300, n);
            check(n > 0 && tap == 5'd3, $sformatf("carry on an entry: no lock at tap 3 (tap %0d)", tap));
            carry_on_entry(c < 2, c % 2 == 0);
        end

        wait_updates(2);
        $display("c_cases = %0d", c_cases);
        $display("c_neighbours_measured = %0d", c_neighbours);
        $display("c_flagged = %0d", c_flagged);
        $display("carry_edges_measured = %0d", gauss_strict);
        $display("carry_edges_estimated = %0d", gauss_est);
        $display("carry_edge_estimated_max_lsb = %0.2f", gauss_est_max);
        $display("carry_edges_corrected = %0d", edge_strict - gauss_strict);
        $display("updates = %0d", updates);
        $display("lock_updates_max = %0d", lock_max);
        $display("search_updates_max = %0d", srch_max);
        $display("lat1_pp_codes = %0d", lat1_pp);
        $display("lat1_sign_run_max = %0d", lat1_run);
        $display("trace_hash = %0d", hash);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
