// harnix_ctrl: controller of the Harnix deskew DLL (release 2).
//
// Start-up sequencer, rising/falling trim, coarse search with the coarse step
// measured in fine codes, bang-bang fine tracking with carry and hysteresis,
// lock and loss-of-lock detection, the line watchdog, periodic re-trim, the
// monitor's sequencer and a register block ("Harnix — architecture and
// budgets", sections "Update timing", "Detector, trim and monitor", "Logic";
// design review DR1, DR3, cases 1-5). Synthesisable; no initial blocks.
//
// ---- Timing contract (with the analog side)
// clk = clk_lgc, the received reference divided by 8 (62.5-100 MHz); one
// update = one clk cycle. Every output except strobe comes straight from a
// flop clocked on the clk rising edge (or from the asynchronous reset): the
// codes tap, fine, trim_code, mon_code and the flags trim, pol, lock, lol,
// wd_pre change only there. strobe = clk: high for the first half of every
// update. The analog side retimes strobe by two TSPC stages on the line's
// output (DR2) and loads tap and fine into the code register in the quiet
// window before a reference rising edge, 2-3 reference periods after the
// logic's edge, when the codes have settled (clock-to-output well under one
// reference period).
//
// sign, mon_sign: read directly at each rising edge, zero whole updates of
//   latency (DR1): the decision read at edge n was taken on an edge through
//   the codes set at edge n-1. They change only between 5.2 T after a clk
//   edge and 2.5 T before the next one (T the reference period, 500-800 MHz,
//   every corner). Every register's next value is computed for both values
//   of the decision, which selects at the last gate before the flops.
//   sign = 1: SA1 saw V_hold > vth (spine end late: step down);
//   mon_sign = 1: SA2 saw V_hold > vmon.
// alive: a retimed toggle of the line's output, one toggle an update (for
//   example a toggle flop on the code register's load clock); passed through
//   a two-flop synchroniser. No change at two successive edges (no toggle for
//   2 clk cycles) fires the watchdog; while the line stays dead it fires
//   again every 4 updates (3 edges of hold-off after each preset, time for
//   the restarted line's first toggle to pass the synchroniser). A toggle
//   faster than once an update can alias at the clk samples and is not a
//   valid `alive`.
// rst_n: asynchronous assert, synchronous release (two-flop synchroniser).
//   Reset puts tap 1, fine 32 on the codes (the code register's own
//   asynchronous preset), trim_code and mon_code at mid-scale 128.
//
// ---- Sequence (state in STATUS[3:0])
// IDLE    reset, or CTRL.start = 0. Codes tap 1, fine 32.
// SETTLE  N_SETTLE updates for the bias, or 1 with CTRL.fast (a restart with
//         the bias already settled; the transistor benches use it to save
//         simulated updates). Test mode a loads the preset codes here, so
//         the line runs at them before tracking starts.
// TRIM    successive approximation on trim_code, MSB first, one bit an
//         update, trim = 1: 8 updates. Bit kept when sign = 1 (V0 above the
//         trial threshold). pol = 0 rising trim, 1 falling trim (monitor).
//         Rising trims: the code before goes to TRIM[7:0], the result (plus
//         the test offset, mode b, saturated to 0..255) to TRIM[15:8]; a
//         result of 0 or 255 (an offset beyond the DAC) sets STATUS
//         trim_railed until a rising trim ends off the rails, and the loop
//         runs on with it.
// SEARCH  fine 32, tap from 0 upward one an update; stops only at a low->high
//         sign change (tap k-1 early, tap k late: the rising edge); a
//         high->low change is the falling edge and is passed over. No edge by
//         tap 31: again from tap 0 (STATUS search_fail, cleared by a search
//         that finds its edge). <= 33 updates.
// MEAS    the zero at tap k by a 6-bit successive approximation on fine (bit
//         kept when early); the lock tap L is k, or k-1 when the zero at k
//         lies below fine 0. Then the step below L and the step above L.
//         A step whose two zeros lie in the fine range is measured directly
//         (C = z(L-1) - z(L)). Otherwise SA1's threshold is found by
//         successive approximation at an anchor, (L-1, 61) for the step
//         below or (L+1, 2) for the step above, which puts that zero at the
//         anchor whatever the ramp's slope there, and the zero at L is
//         measured on it; two single trials at the anchor tap (two codes
//         below: early, one above: late) reject a flat ramp. A threshold
//         ending on code 0 or 255 has no room in the DAC: the step is not
//         measured and takes the other step's C, or keeps the last good C
//         when neither was measured (STATUS c_unmeasured: the step k-1 -> k
//         itself was not measured). When the step k-1 -> k was measured
//         directly and z(k) lies in the lower half of what remains, the lock
//         moves to k-1, whose step below lies nearer the fine range. At most
//         50 updates. Tracking starts at (L, z(L)).
// TRACK   one bang-bang fine step an update; carry with hysteresis in one
//         load, with the C of the step crossed: fine 63 & UP -> tap k+1,
//         fine 63 - C(k -> k+1); fine 0 & DOWN -> tap k-1, fine C(k-1 -> k).
//         The logic keeps C for the four steps each side of the tap and
//         shifts them with the tap; a step no threshold reached takes the
//         mean of the two beside the tap. After a carry the first run of n
//         equal signs corrects the crossed step: n away from the carry's
//         direction, C + n; n toward it, C + 1 - n (a run of 8 is left to
//         the loss-of-lock rule). Past tap 31 / fine 63 (overflow) or tap 0
//         / fine 0 (underflow, still late): loss of lock and a new SEARCH
//         (which, from tap 0, passes a late tap 0 and finds the next rising
//         edge, N + 1).
// Lock: a block of 16 updates in TRACK with every fine code within +-2 of
//   the block's mean (16 max - sum <= 32 and sum - 16 min <= 32), no run of
//   more than 3 equal signs, no tap change, on the rising edge (pol = 0) with
//   the rising trim in place. Loss of lock (lol, from lock until relocked):
//   8 equal signs in a row, an over/underflow, or the watchdog.
// Re-trim (case 5): while locked, RETRIM_PERIOD tracking updates after
//   tracking (re)started, the rising trim runs again (8 updates) with the
//   codes held and lock held high: re-trims start 264 updates apart, or 265
//   when the update due carries (the re-trim then starts one update later,
//   as does the monitor's start on such an update; design review RV33).
// Monitor (CTRL.mon_start while locked; case 4: lock low from here until
//   relocked with the rising trim): codes frozen; V = SA2 threshold by
//   successive approximation on mon_sign (MON_V[7:0]); V0 likewise in trim
//   mode (MON_V[15:8]); G: the fine code stepped toward V0 (c - 8, c - 16
//   when V > V0, else c + 8, c + 16) with a successive approximation at each
//   (MON_G); the falling trim (MON_T[7:0]); a search with pol = 1 for the
//   falling edge, upward from the frozen tap, then downward if none by tap
//   31, and its zero by MEAS (MON_F[10:0]); the distance from the rising lock
//   in fine codes (PERIOD: T/2 in codes, whole taps counted at C); the rising
//   trim again; back to the rising lock codes and TRACK.
// Watchdog (DR3): wd_pre high for one update, codes tap 1, fine 32 (as the
//   code register's asynchronous preset), SA1's threshold back to the last
//   rising trim, and a new SEARCH (during SETTLE or the start-up trim only
//   the codes are preset). A stop (CTRL.start = 0) also puts the last rising
//   trim back.
//
// ---- Register block (16-bit data; write: synchronous, wr_en at the clk
// edge; read: combinational from rd_addr, no clk of latency). R = read only.
// PERIOD and its valid bit are written two updates after the falling lock.
//  0 CTRL     [0] start (reset 1)  [1] mon_start (write 1; reads 0)
//             [2] retrim_en (1)    [3] test a: preset codes  [4] test b: trim offset
//             [5] wd_en (1)      [6] fast: settle of 1 update (0)
//  1 STATUS R [3:0] state [4] lock [5] lol [6] c_unmeasured [7] search_fail
//             [8] trim_railed [9] reserved [15:10] loss-of-lock events (saturating)
//  2 CODES  R [4:0] tap [10:5] fine
//  3 CARRY    [5:0] C of the step below the tap [6] measured (R)
//             [13:8] C of the step above [14] measured (R); reset 30, 30; a
//             write of [13:8] = 0 sets both to [5:0]
//  4 PRESET   [4:0] tap [10:5] fine (test a; reset tap 1, fine 32)
//  5 TRIMOFS  [7:0] signed trim-code offset (test b)
//  6 TRIM   R [7:0] rising trim code before the last rising trim [15:8] after
//  7 MON_V  R [7:0] V [15:8] V0 (SA2 threshold codes)
//  8 MON_G  R [7:0] at c -+ 8 [15:8] at c -+ 16 (direction: MON_F[11])
//  9 MON_F  R [4:0] falling lock tap [10:5] fine [11] G stepped down
//             [15:12] reserved; falling trim code in MON_T
// 10 MON_T  R [7:0] falling trim code [13:8] C measured at the falling edge
// 11 PERIOD R [11:0] reference half period in fine codes, signed (falling
//             lock less rising lock), [15] monitor result valid

module harnix_ctrl #(
    parameter int N_SETTLE      = 8,      // bias settling, updates
    parameter int RETRIM_PERIOD = 256     // updates between re-trims (<= 256)
) (
    input  logic        clk,          // clk_lgc, fin/8
    input  logic        rst_n,        // asynchronous reset, active low
    input  logic        sign,         // SA1: 1 late (step down), 0 early (step up)
    input  logic        mon_sign,     // SA2: 1 when V_hold > vmon
    input  logic        alive,        // retimed toggle of the line's output
    input  logic        wr_en,        // register write port
    input  logic [3:0]  wr_addr,
    input  logic [15:0] wr_data,
    input  logic [3:0]  rd_addr,      // register read port
    output logic [15:0] rd_data,
    output logic [4:0]  tap,          // coarse tap, binary (decoded at the line)
    output logic [5:0]  fine,         // fine code
    output logic        strobe,       // code load strobe, first half-update
    output logic        trim,         // detector in trim mode
    output logic        pol,          // 0 rising, 1 falling (trim and ramp)
    output logic [7:0]  trim_code,    // dac8 of SA1 (vth), 128 = VDD/2
    output logic [7:0]  mon_code,     // dac8 of SA2 (vmon)
    output logic        lock,
    output logic        lol,
    output logic        wd_pre        // presets the code register (tap 1, fine 32)
);

    // ------------------------------------------------------------ constants
    localparam logic [4:0] TAP_RST  = 5'd1;
    localparam logic [5:0] FINE_RST = 6'd32;
    localparam logic [7:0] MID      = 8'd128;
    localparam int         SW       = (N_SETTLE > 1) ? $clog2(N_SETTLE) : 1;
    localparam int         C_FAR    = 3;

    typedef enum logic [3:0] {
        S_IDLE   = 4'd0,
        S_SETTLE = 4'd1,
        S_TRIM   = 4'd2,
        S_SEARCH = 4'd3,
        S_MEAS   = 4'd4,
        S_TRACK  = 4'd5,
        S_MV     = 4'd6,   // monitor: V on SA2
        S_MV0    = 4'd7,   // monitor: V0 on SA2 in trim mode
        S_MG1    = 4'd8,   // monitor: fine c -+ 8
        S_MG2    = 4'd9    // monitor: fine c -+ 16
    } state_t;

    // what follows a trim, a search and its measurement
    typedef enum logic [1:0] {
        X_START  = 2'd0,   // start-up: rising trim, then search or preset
        X_RETRIM = 2'd1,   // periodic re-trim while locked
        X_MFALL  = 2'd2,   // monitor: falling trim, falling search
        X_MRISE  = 2'd3    // monitor: rising trim, back to the rising lock
    } ctx_t;

    // ---------------------------------------------- reset release synchroniser
    logic [1:0] rst_sync;
    logic       run;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    assign run = rst_sync[1];

    // ------------------------------------------------------------ registers
    logic       r_start, r_retrim_en, r_tpre, r_tofs, r_wd_en, r_fast, mon_req;
    // C of the steps about the tap: the one below and the one above, then
    // C_FAR more each side, nearest first; each with a bit for measured (or
    // corrected after a carry)
    logic [5:0] c_b1, c_a1;
    logic       v_b1, v_a1;
    logic [C_FAR-1:0][5:0] c_bf;
    logic [C_FAR-1:0][5:0] c_af;
    logic [C_FAR-1:0] v_bf, v_af;
    logic [4:0] r_ptap;
    logic [5:0] r_pfine;
    logic [7:0] r_tofs_v;
    logic [7:0] r_trim_before, r_trim_after;
    logic [7:0] r_mv, r_mv0, r_mg1, r_mg2, r_mftrim;
    logic [4:0] r_mftap;
    logic [5:0] r_mffine, r_mfc;
    logic       r_mdown, r_mvalid;
    logic [11:0] r_period;
    logic [5:0] p_c, p_dtap;      // PERIOD's terms after the falling lock
    logic [6:0] p_dfine;
    logic [1:0] p_step;
    logic       r_cunmeas, r_sfail, r_trail;
    logic [5:0] r_lolcnt;

    // ------------------------------------------------------------ loop state
    state_t     st;
    ctx_t       ctx;
    logic [4:0] tap_q;
    logic [5:0] fine_q;
    logic       trim_q, pol_q, lock_q, lol_q, wd_q;
    logic [7:0] tcode_q, mcode_q;
    logic [2:0] sbit;            // successive approximation: bit on trial
    logic [SW-1:0] settle_cnt;
    // search
    logic       s_first, s_pvalid, s_prev, s_down;
    logic [4:0] s_from;
    // measurement of the two steps beside the lock tap L
    typedef enum logic [2:0] {
        P_ZK   = 3'd0,   // zero at k, rising trim in place
        P_ZK1  = 3'd1,   // zero at k-1 (the zero at k lies below fine 0)
        P_DDIR = 3'd2,   // zero at L-1: the step below, direct
        P_ATH  = 3'd3,   // SA1 threshold at the anchor (L-1, 61) or (L+1, 2)
        P_AZ   = 3'd4,   // zero at L on the anchor's threshold
        P_AV1  = 3'd5,   // anchor tap, two codes below the anchor: early
        P_AV2  = 3'd6    // anchor tap, one code above: late
    } mph_t;
    mph_t       m_ph;
    logic [4:0] m_k, m_L;
    logic [5:0] m_zL, m_zo;
    logic       m_up;            // measuring the step above L
    logic       m_okdn, m_okup;
    logic       m_sw;            // lock moved to k-1 after a direct measurement
    logic       m_cok;           // the step k-1 -> k measured
    logic [5:0] m_cdn, m_cup;    // 0: no such step (L at tap 0 or 31)
    // correction of a step's C after a carry across it
    logic       cr_on, cr_up, cr_first;
    logic [2:0] cr_n;
    // tracking and lock detection
    logic [3:0] t_run;           // equal signs in a row (saturates at 15)
    logic       t_last;          // last sign read in TRACK
    logic       t_have;          // t_last valid
    logic [3:0] w_cnt;           // updates in the lock block
    logic [9:0] w_sum;
    logic [5:0] w_min, w_max;
    logic       w_ok;
    logic [7:0] rt_cnt;          // updates locked since the last re-trim
    // monitor: the rising lock codes
    logic [4:0] mr_tap;
    logic [5:0] mr_fine;
    // watchdog
    logic [1:0] a_sync;
    logic       a_prev;
    logic [1:0] a_quiet;         // edges with no change of alive (saturates)
    logic [1:0] a_hold;          // edges left before the watchdog may fire again

    function automatic logic [5:0] clamp_c(input logic [5:0] c);
        return (c == 6'd0) ? 6'd1 : (c == 6'd63) ? 6'd62 : c;
    endfunction

    logic [5:0] c_eff, ca_eff;   // C of the step below and above the tap, 1..62
    assign c_eff  = clamp_c(c_b1);
    assign ca_eff = clamp_c(c_a1);

    // a step no threshold reached takes the mean of the two beside the tap
    logic [6:0] c_sum;
    logic [5:0] c_mean;
    assign c_sum  = {1'b0, c_b1} + {1'b0, c_a1};
    assign c_mean = c_sum[6:1];

    // C after a carry, from the first run of equal signs: n signs away from
    // the carry's direction mean C was n short; n toward it, n - 1 long
    function automatic logic [5:0] corrected(input logic [5:0] c, input logic away,
                                             input logic [2:0] n);
        logic signed [7:0] v;
        v = $signed({2'b00, c}) + (away ? $signed({5'd0, n}) : 8'sd1 - $signed({5'd0, n}));
        if (v < 8'sd1)       return 6'd1;
        else if (v > 8'sd62) return 6'd62;
        else                 return v[5:0];
    endfunction

    // successive approximation: settle the bit on trial, raise the next
    function automatic logic [7:0] sar_step(input logic [7:0] code, input logic [2:0] bit_on_trial,
                                            input logic keep);
        logic [7:0] trial;
        trial = 8'd1 << bit_on_trial;
        return (keep ? code : code & ~trial) | (trial >> 1);
    endfunction

    // the last step, bit 0 on trial: no shift by the bit number
    function automatic logic [7:0] sar_last(input logic [7:0] code, input logic keep);
        return keep ? code : {code[7:1], 1'b0};
    endfunction

    // watchdog: a change of the synchronised alive at each edge
    logic a_change, wd_fire;
    assign a_change = a_sync[1] ^ a_prev;
    assign wd_fire  = run && r_start && r_wd_en && (st != S_IDLE)
                      && !a_change && (a_quiet != 2'd0) && (a_hold == 2'd0);
    // the watchdog restarts the search, except during the bias settle and the
    // start-up trim (there it only presets the codes)
    logic wd_restart;
    assign wd_restart = wd_fire && st != S_SETTLE && !(st == S_TRIM && ctx == X_START);

    // trim result with the test offset, saturated
    function automatic logic [7:0] add_ofs(input logic [7:0] c, input logic en,
                                           input logic [7:0] ofs);
        logic signed [9:0] s;
        s = $signed({2'b00, c}) + (en ? $signed({{2{ofs[7]}}, ofs}) : 10'sd0);
        if (s < 10'sd0)        return 8'd0;
        else if (s > 10'sd255) return 8'd255;
        else                   return s[7:0];
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a_sync  <= 2'b00;
            a_prev  <= 1'b0;
            a_quiet <= 2'd0;
            a_hold  <= 2'd0;
        end else begin
            a_sync <= {a_sync[0], alive};
            a_prev <= a_sync[1];
            if (a_change || wd_fire || st == S_IDLE) a_quiet <= 2'd0;
            else if (a_quiet != 2'd3)                a_quiet <= a_quiet + 2'd1;
            // after a preset the line restarts and its first toggle needs the
            // synchroniser's two edges: no new preset for three edges
            if (wd_fire)                a_hold <= 2'd3;
            else if (a_hold != 2'd0)    a_hold <= a_hold - 2'd1;
        end
    end

    // ------------------------------------------------------------ main
    // every register of the loop and the register block
    typedef struct packed {
        logic r_start;
        logic r_retrim_en;
        logic r_tpre;
        logic r_tofs;
        logic r_wd_en;
        logic r_fast;
        logic mon_req;
        logic [5:0] c_b1;
        logic [5:0] c_a1;
        logic v_b1;
        logic v_a1;
        logic [C_FAR-1:0][5:0] c_bf;
        logic [C_FAR-1:0][5:0] c_af;
        logic [C_FAR-1:0] v_bf;
        logic [C_FAR-1:0] v_af;
        logic [4:0] r_ptap;
        logic [5:0] r_pfine;
        logic [7:0] r_tofs_v;
        logic [7:0] r_trim_before;
        logic [7:0] r_trim_after;
        logic [7:0] r_mv;
        logic [7:0] r_mv0;
        logic [7:0] r_mg1;
        logic [7:0] r_mg2;
        logic [7:0] r_mftrim;
        logic [4:0] r_mftap;
        logic [5:0] r_mffine;
        logic [5:0] r_mfc;
        logic r_mdown;
        logic r_mvalid;
        logic [11:0] r_period;
        logic [5:0] p_c;
        logic [5:0] p_dtap;
        logic [6:0] p_dfine;
        logic [1:0] p_step;
        logic r_cunmeas;
        logic r_sfail;
        logic r_trail;
        logic [5:0] r_lolcnt;
        state_t st;
        ctx_t ctx;
        logic [4:0] tap_q;
        logic [5:0] fine_q;
        logic trim_q;
        logic pol_q;
        logic lock_q;
        logic lol_q;
        logic wd_q;
        logic [7:0] tcode_q;
        logic [7:0] mcode_q;
        logic [2:0] sbit;
        logic [SW-1:0] settle_cnt;
        logic s_first;
        logic s_pvalid;
        logic s_prev;
        logic s_down;
        logic [4:0] s_from;
        mph_t m_ph;
        logic [4:0] m_k;
        logic [4:0] m_L;
        logic [5:0] m_zL;
        logic [5:0] m_zo;
        logic m_up;
        logic m_okdn;
        logic m_okup;
        logic [5:0] m_cdn;
        logic [5:0] m_cup;
        logic m_sw;
        logic m_cok;
        logic cr_on;
        logic cr_up;
        logic cr_first;
        logic [2:0] cr_n;
        logic [3:0] t_run;
        logic t_last;
        logic t_have;
        logic [3:0] w_cnt;
        logic [9:0] w_sum;
        logic [5:0] w_min;
        logic [5:0] w_max;
        logic w_ok;
        logic [7:0] rt_cnt;
        logic [4:0] mr_tap;
        logic [5:0] mr_fine;
    } loop_t;

    // next state of every register for one value of the decision
    function automatic loop_t next_state(input logic dec);
        // entry requests (temporaries of this edge)
        logic       e_trim, e_search, e_meas, e_track, e_msar, e_lolev;
        logic       e_tpol;
        ctx_t       e_tctx, e_sctx;
        logic [4:0] e_stap, e_ktap;
        logic       e_sdown;
        logic [4:0] e_ttap;
        logic [5:0] e_tfine;
        logic [7:0] code;
        logic [5:0] fcode;
        logic       up, same, e_carry;
        logic [3:0] run_n;
        logic [9:0] sum_n;
        logic [5:0] min_n, max_n;
        logic signed [12:0] hdist;
        // measurement of C: this edge's results
        logic       e_down, e_upnext, e_fin, e_sdone, e_sok, e_direct, n_cok;
        logic [5:0] e_sc, dn_val, up_val;
        logic [4:0] n_L;
        logic [5:0] n_zL, n_cdn, n_cup;
        logic       n_okdn, n_okup, dn_ok, up_ok;

        loop_t n;

        // hold by default
        n.r_start = r_start; n.r_retrim_en = r_retrim_en; n.r_tpre = r_tpre;
        n.r_tofs = r_tofs; n.r_wd_en = r_wd_en; n.r_fast = r_fast;
        n.mon_req = mon_req; n.c_b1 = c_b1; n.c_a1 = c_a1; n.v_b1 = v_b1;
        n.v_a1 = v_a1; n.c_bf = c_bf; n.c_af = c_af; n.v_bf = v_bf; n.v_af = v_af;
        n.r_ptap = r_ptap; n.r_pfine = r_pfine; n.r_tofs_v = r_tofs_v;
        n.r_trim_before = r_trim_before; n.r_trim_after = r_trim_after;
        n.r_mv = r_mv; n.r_mv0 = r_mv0; n.r_mg1 = r_mg1; n.r_mg2 = r_mg2;
        n.r_mftrim = r_mftrim; n.r_mftap = r_mftap; n.r_mffine = r_mffine;
        n.r_mfc = r_mfc; n.r_mdown = r_mdown; n.r_mvalid = r_mvalid;
        n.r_period = r_period; n.p_c = p_c; n.p_dtap = p_dtap; n.p_dfine = p_dfine;
        n.p_step = p_step; n.r_cunmeas = r_cunmeas; n.r_sfail = r_sfail;
        n.r_trail = r_trail; n.r_lolcnt = r_lolcnt; n.st = st; n.ctx = ctx;
        n.tap_q = tap_q; n.fine_q = fine_q; n.trim_q = trim_q; n.pol_q = pol_q;
        n.lock_q = lock_q; n.lol_q = lol_q; n.wd_q = wd_q; n.tcode_q = tcode_q;
        n.mcode_q = mcode_q; n.sbit = sbit; n.settle_cnt = settle_cnt;
        n.s_first = s_first; n.s_pvalid = s_pvalid; n.s_prev = s_prev;
        n.s_down = s_down; n.s_from = s_from; n.m_ph = m_ph; n.m_k = m_k;
        n.m_L = m_L; n.m_zL = m_zL; n.m_zo = m_zo; n.m_up = m_up;
        n.m_okdn = m_okdn; n.m_okup = m_okup; n.m_cdn = m_cdn; n.m_cup = m_cup;
        n.m_sw = m_sw; n.m_cok = m_cok; n.cr_on = cr_on; n.cr_up = cr_up;
        n.cr_first = cr_first; n.cr_n = cr_n; n.t_run = t_run; n.t_last = t_last;
        n.t_have = t_have; n.w_cnt = w_cnt; n.w_sum = w_sum; n.w_min = w_min;
        n.w_max = w_max; n.w_ok = w_ok; n.rt_cnt = rt_cnt; n.mr_tap = mr_tap;
        n.mr_fine = mr_fine;

        e_trim = 1'b0; e_search = 1'b0; e_meas = 1'b0; e_track = 1'b0;
        e_msar = 1'b0; e_lolev = 1'b0;
        e_tpol = 1'b0; e_tctx = X_START; e_sctx = X_START;
        e_stap = 5'd0; e_ktap = 5'd0; e_sdown = 1'b0;
        e_ttap = tap_q; e_tfine = fine_q;
        e_carry = 1'b0;
        n.wd_q = 1'b0;

        // ---- register writes (the loop's own writes below take priority)
        if (wr_en) begin
            unique case (wr_addr)
                4'd0: begin
                    n.r_start = wr_data[0];
                    if (wr_data[1]) n.mon_req = 1'b1;
                    n.r_retrim_en = wr_data[2];
                    n.r_tpre = wr_data[3];
                    n.r_tofs = wr_data[4];
                    n.r_wd_en = wr_data[5];
                    n.r_fast = wr_data[6];
                end
                4'd3: begin                     // C below; above when [13:8] is 0
                    n.c_b1 = wr_data[5:0];
                    n.c_a1 = (wr_data[13:8] != 6'd0) ? wr_data[13:8] : wr_data[5:0];
                    for (int i = 0; i < C_FAR; i++) begin
                        n.c_bf[i] = wr_data[5:0];
                        n.c_af[i] = (wr_data[13:8] != 6'd0) ? wr_data[13:8] : wr_data[5:0];
                    end
                    n.v_b1 = 1'b0; n.v_a1 = 1'b0; n.v_bf = '0; n.v_af = '0;
                end
                4'd4: begin n.r_ptap = wr_data[4:0]; n.r_pfine = wr_data[10:5]; end
                4'd5: n.r_tofs_v = wr_data[7:0];
                default: ;
            endcase
        end

        unique case (st)
            // -------------------------------------------------- idle
            S_IDLE: begin
                n.tap_q = TAP_RST; n.fine_q = FINE_RST;
                n.trim_q = 1'b0; n.pol_q = 1'b0; n.lock_q = 1'b0;
                if (run && r_start) begin
                    n.st = S_SETTLE;
                    n.settle_cnt = '0;
                    if (r_tpre) begin n.tap_q = r_ptap; n.fine_q = r_pfine; end
                end
            end
            // -------------------------------------------------- settle
            S_SETTLE: begin
                if (r_fast || settle_cnt == SW'(N_SETTLE - 1)) begin
                    e_trim = 1'b1; e_tpol = 1'b0; e_tctx = X_START;
                end else n.settle_cnt = settle_cnt + 1'b1;
            end
            // -------------------------------------------------- trim
            S_TRIM: begin
                code = sar_step(tcode_q, sbit, dec);  // kept when V0 is above the trial
                if (sbit != 3'd0) begin
                    n.sbit = sbit - 3'd1;
                    n.tcode_q = code;
                end else begin
                    code = sar_last(tcode_q, dec);
                    n.trim_q = 1'b0;
                    unique case (ctx)
                        X_START, X_RETRIM, X_MRISE: begin
                            n.tcode_q = add_ofs(code, r_tofs, r_tofs_v);
                            n.r_trim_after = add_ofs(code, r_tofs, r_tofs_v);
                            n.r_trail = (code == 8'd0) || (code == 8'd255);
                        end
                        default: begin                  // X_MFALL
                            n.tcode_q = code;
                            n.r_mftrim = code;
                        end
                    endcase
                    unique case (ctx)
                        X_START: begin
                            if (r_tpre) begin
                                e_track = 1'b1; e_ttap = r_ptap; e_tfine = r_pfine;
                            end else begin
                                e_search = 1'b1; e_sctx = X_START;
                            end
                        end
                        X_RETRIM: begin                 // codes held, lock held
                            e_track = 1'b1;
                        end
                        X_MFALL: begin                  // falling edge, up from here
                            e_search = 1'b1; e_sctx = X_MFALL;
                            e_stap = tap_q;
                        end
                        default: begin                  // X_MRISE: back to the rising lock
                            e_track = 1'b1; e_ttap = mr_tap; e_tfine = mr_fine;
                            n.pol_q = 1'b0;
                        end
                    endcase
                end
            end
            // -------------------------------------------------- search
            S_SEARCH: begin
                if (s_first) begin
                    n.s_first = 1'b0; n.s_pvalid = 1'b0;
                    n.tap_q = s_from; n.fine_q = 6'd32;
                end else if (!s_down) begin
                    if (s_pvalid && !s_prev && dec) begin
                        e_meas = 1'b1; e_ktap = tap_q;     // k-1 early, k late
                        n.r_sfail = 1'b0;
                    end else if (tap_q == 5'd31) begin
                        if (ctx == X_MFALL) begin       // none above: look below
                            n.s_down = 1'b1; n.s_pvalid = 1'b0;
                            n.tap_q = s_from;
                        end else begin                  // again from tap 0
                            n.r_sfail = 1'b1; n.s_pvalid = 1'b0;
                            n.tap_q = 5'd0;
                        end
                    end else begin
                        n.s_prev = dec; n.s_pvalid = 1'b1;
                        n.tap_q = tap_q + 5'd1;
                    end
                end else begin                          // downward (monitor only)
                    if (s_pvalid && s_prev && !dec) begin
                        e_meas = 1'b1; e_ktap = tap_q + 5'd1;   // k early, k+1 late
                        n.r_sfail = 1'b0;
                    end else if (tap_q == 5'd0) begin
                        n.r_sfail = 1'b1;                // no falling edge: give up, back
                        e_trim = 1'b1; e_tpol = 1'b0; e_tctx = X_MRISE;
                    end else begin
                        n.s_prev = dec; n.s_pvalid = 1'b1;
                        n.tap_q = tap_q - 5'd1;
                    end
                end
            end
            // -------------------------------------------------- measure C
            S_MEAS: begin
                e_down = 1'b0; e_upnext = 1'b0; e_fin = 1'b0;
                e_sdone = 1'b0; e_sok = 1'b0; e_sc = 6'd0; e_direct = 1'b0;
                n_L = m_L; n_zL = m_zL; n_cok = m_cok;
                n_okdn = m_okdn; n_cdn = m_cdn; n_okup = m_okup; n_cup = m_cup;
                if (m_ph == P_ATH) begin
                    // threshold at the anchor, bit kept when late
                    code = sar_step(tcode_q, sbit, dec);
                    if (sbit != 3'd0) begin
                        n.sbit = sbit - 3'd1;
                        n.tcode_q = code;
                    end else begin
                        code = sar_last(tcode_q, dec);
                        if (code == 8'd0 || code == 8'd255) begin
                            e_sdone = 1'b1;             // no room in the DAC
                        end else begin
                            n.tcode_q = code;
                            n.m_ph = P_AZ; n.tap_q = m_L;
                            n.fine_q = 6'd32; n.sbit = 3'd5;
                        end
                    end
                end else if (m_ph == P_AV1) begin
                    if (dec) e_sdone = 1'b1;           // flat ramp at the anchor
                    else begin
                        n.m_ph = P_AV2; n.fine_q = m_up ? 6'd3 : 6'd62;
                    end
                end else if (m_ph == P_AV2) begin
                    e_sdone = 1'b1;
                    if (dec) begin
                        // the anchor's zero lies within a DAC code below
                        // its fine code: both results round C down
                        e_sok = 1'b1;
                        e_sc = m_up ? m_zo - 6'd2 : 6'd60 - m_zo;
                    end
                end else begin
                    // zero by fine code, bit kept when early
                    fcode = 6'(sar_step({2'b00, fine_q}, sbit, !dec));
                    if (sbit != 3'd0) begin
                        n.sbit = sbit - 3'd1;
                        n.fine_q = fcode;
                    end else begin
                        fcode = 6'(sar_last({2'b00, fine_q}, !dec));
                        unique case (m_ph)
                            P_ZK: begin
                                if (fcode != 6'd0) begin
                                    n_L = m_k; n_zL = fcode; e_down = 1'b1;
                                end else begin          // below fine 0: lock at k-1
                                    n.m_ph = P_ZK1; n.tap_q = m_k - 5'd1;
                                    n.fine_q = 6'd32; n.sbit = 3'd5;
                                end
                            end
                            P_ZK1: begin
                                n_L = m_k - 5'd1; n_zL = fcode; e_down = 1'b1;
                            end
                            P_DDIR: begin
                                if (fcode != 6'd63 && fcode != 6'd0 && fcode > m_zL) begin
                                    e_sdone = 1'b1; e_sok = 1'b1; e_sc = fcode - m_zL;
                                    e_direct = 1'b1;
                                end else if (fcode == 6'd63) begin
                                    // z(L-1) past the top: lower the threshold
                                    // until it lies at 61
                                    n.m_ph = P_ATH; n.tap_q = m_L - 5'd1; n.fine_q = 6'd61;
                                    n.tcode_q = MID; n.sbit = 3'd7;
                                end else e_sdone = 1'b1;
                            end
                            default: begin              // P_AZ
                                if (fcode == 6'd0 || fcode == 6'd63) e_sdone = 1'b1;
                                else begin
                                    n.m_zo = fcode; n.m_ph = P_AV1;
                                    n.tap_q = m_up ? m_L + 5'd1 : m_L - 5'd1;
                                    n.fine_q = m_up ? 6'd0 : 6'd59;
                                end
                            end
                        endcase
                    end
                end

                // a step done: the step below L leads to the step above,
                // or, when measured directly with z(k) low, to a lock at
                // k-1, whose step below lies nearer the fine range
                if (e_sdone) begin
                    n.tcode_q = (ctx == X_MFALL) ? r_mftrim : r_trim_after;
                    if ((m_up ? m_L : m_L - 5'd1) == m_k - 5'd1) n_cok = e_sok;
                    if (!m_up) begin
                        if (e_direct && ctx != X_MFALL && !m_sw && m_L == m_k && m_L >= 5'd2
                            && ({1'b0, m_zL, 1'b0} + {2'b00, e_sc}) < 8'd63) begin
                            n.m_sw = 1'b1;
                            n_okup = 1'b1; n_cup = e_sc;
                            n_L = m_L - 5'd1; n_zL = m_zL + e_sc; e_down = 1'b1;
                        end else begin
                            n_okdn = e_sok; n_cdn = e_sc; e_upnext = 1'b1;
                        end
                    end else begin
                        n_okup = e_sok; n_cup = e_sc; e_fin = 1'b1;
                    end
                end
                if (e_down) begin
                    n.m_L = n_L; n.m_zL = n_zL; n.m_up = 1'b0;
                    if (n_L != 5'd0) begin
                        n.m_ph = P_DDIR; n.tap_q = n_L - 5'd1;
                        n.fine_q = 6'd32; n.sbit = 3'd5;
                    end else begin
                        n_okdn = 1'b1; n_cdn = 6'd0; e_upnext = 1'b1;
                    end
                end
                if (e_upnext) begin
                    if (m_sw) e_fin = 1'b1;
                    else if (ctx == X_MFALL || n_L == 5'd31) begin
                        n_okup = 1'b1; n_cup = 6'd0; e_fin = 1'b1;
                    end else begin
                        // z(L+1) below fine 0: raise the threshold until
                        // it lies at 2
                        n.m_up = 1'b1; n.m_ph = P_ATH;
                        n.tap_q = n_L + 5'd1; n.fine_q = 6'd2;
                        n.tcode_q = MID; n.sbit = 3'd7;
                    end
                end
                n.m_okdn = n_okdn; n.m_cdn = n_cdn; n.m_okup = n_okup; n.m_cup = n_cup;
                n.m_cok = n_cok;

                // a step not measured takes the other's C, or keeps the
                // last good C when neither was measured
                if (e_fin) begin
                    dn_ok = n_okdn && n_cdn != 6'd0;
                    up_ok = n_okup && n_cup != 6'd0;
                    dn_val = dn_ok ? n_cdn : up_ok ? n_cup : c_b1;
                    up_val = up_ok ? n_cup : dn_ok ? n_cdn : c_a1;
                    e_track = 1'b1; e_ttap = n_L; e_tfine = n_zL;
                    if (ctx == X_MFALL) n.r_mfc = dn_ok ? n_cdn : 6'd0;
                    else begin
                        n.c_b1 = dn_val; n.c_a1 = up_val;
                        for (int i = 0; i < C_FAR; i++) begin n.c_bf[i] = dn_val; n.c_af[i] = up_val; end
                        n.v_b1 = dn_ok; n.v_a1 = up_ok; n.v_bf = '0; n.v_af = '0;
                        n.r_cunmeas = !n_cok;
                    end
                end

                // the monitor's falling lock: record it, rising trim next
                if (ctx == X_MFALL && e_track) begin
                    e_track = 1'b0;
                    n.r_mftap = e_ttap; n.r_mffine = e_tfine;
                    n.p_c = c_eff; n.p_step = 2'd1;
                    n.tap_q = e_ttap; n.fine_q = e_tfine;
                    e_trim = 1'b1; e_tpol = 1'b0; e_tctx = X_MRISE;
                end
            end
            // -------------------------------------------------- track
            S_TRACK: begin
                up = !dec;
                same = t_have && (dec == t_last);
                run_n = same ? ((t_run == 4'd15) ? 4'd15 : t_run + 4'd1) : 4'd1;
                n.t_run = run_n; n.t_last = dec; n.t_have = 1'b1;
                if (run_n == 4'd8) e_lolev = 1'b1;
                // lock block: the code of this update, its dec run
                sum_n = w_sum + 10'(fine_q);
                min_n = (fine_q < w_min) ? fine_q : w_min;
                max_n = (fine_q > w_max) ? fine_q : w_max;
                if (w_cnt == 4'd15) begin
                    if (w_ok && run_n <= 4'd3 && pol_q == 1'b0
                        && ({max_n, 4'd0} - sum_n) <= 10'd32
                        && (sum_n - {min_n, 4'd0}) <= 10'd32) begin
                        n.lock_q = 1'b1; n.lol_q = 1'b0;
                    end
                    n.w_cnt = 4'd0; n.w_sum = 10'd0; n.w_min = 6'd63; n.w_max = 6'd0;
                    n.w_ok = 1'b1;
                end else begin
                    n.w_cnt = w_cnt + 4'd1; n.w_sum = sum_n; n.w_min = min_n; n.w_max = max_n;
                    if (run_n > 4'd3) n.w_ok = 1'b0;
                end
                // bang-bang step; a carry takes the C of the step it
                // crosses and moves the window of steps with the tap
                if (up) begin
                    if (fine_q != 6'd63) n.fine_q = fine_q + 6'd1;
                    else if (tap_q != 5'd31) begin
                        n.tap_q = tap_q + 5'd1; n.fine_q = 6'd63 - ca_eff;
                        for (int i = C_FAR - 1; i > 0; i--) n.c_bf[i] = c_bf[i - 1];
                        for (int i = 0; i < C_FAR - 1; i++) n.c_af[i] = c_af[i + 1];
                        n.c_bf[0] = c_b1; n.c_b1 = c_a1; n.c_a1 = v_af[0] ? c_af[0] : c_mean;
                        n.v_bf = C_FAR'({v_bf, v_b1}); n.v_b1 = v_a1; n.v_a1 = v_af[0];
                        n.v_af = v_af >> 1;
                        n.w_ok = 1'b0;
                        e_carry = 1'b1;
                    end else begin                      // overflow
                        e_lolev = 1'b1; e_search = 1'b1; e_sctx = X_START;
                    end
                end else begin
                    if (fine_q != 6'd0) n.fine_q = fine_q - 6'd1;
                    else if (tap_q != 5'd0) begin
                        n.tap_q = tap_q - 5'd1; n.fine_q = c_eff;
                        for (int i = C_FAR - 1; i > 0; i--) n.c_af[i] = c_af[i - 1];
                        for (int i = 0; i < C_FAR - 1; i++) n.c_bf[i] = c_bf[i + 1];
                        n.c_af[0] = c_a1; n.c_a1 = c_b1; n.c_b1 = v_bf[0] ? c_bf[0] : c_mean;
                        n.v_af = C_FAR'({v_af, v_a1}); n.v_a1 = v_b1; n.v_b1 = v_bf[0];
                        n.v_bf = v_bf >> 1;
                        n.w_ok = 1'b0;
                        e_carry = 1'b1;
                    end else begin                      // underflow: N + 1
                        e_lolev = 1'b1; e_search = 1'b1; e_sctx = X_START;
                    end
                end

                // correct the crossed step from the first run of signs
                // after the carry; a run of 8 is a spine step, not C
                if (e_carry) begin
                    n.cr_on = 1'b1; n.cr_up = up; n.cr_n = 3'd0;
                end else if (cr_on) begin
                    if (cr_n == 3'd0) begin
                        n.cr_first = dec; n.cr_n = 3'd1;
                    end else if (dec == cr_first) begin
                        if (cr_n == 3'd7) n.cr_on = 1'b0;
                        else n.cr_n = cr_n + 3'd1;
                    end else begin
                        n.cr_on = 1'b0;
                        if (cr_up) begin
                            n.c_b1 = corrected(c_b1, cr_first, cr_n); n.v_b1 = 1'b1;
                        end else begin
                            n.c_a1 = corrected(c_a1, !cr_first, cr_n); n.v_a1 = 1'b1;
                        end
                    end
                end
                // locked: re-trim or monitor. Either waits one update
                // when this update carries, because the hold of the codes
                // would undo the carry and leave the C window shifted.
                if (lock_q && !e_lolev) begin
                    if (mon_req) begin
                        if (!e_carry) begin
                            n.mon_req = 1'b0;
                            n.lock_q = 1'b0;
                            n.tap_q = tap_q; n.fine_q = fine_q;   // frozen
                            n.mr_tap = tap_q; n.mr_fine = fine_q;
                            n.r_mvalid = 1'b0;
                            e_msar = 1'b1; n.st = S_MV;
                        end
                    end else if (r_retrim_en && rt_cnt == 8'(RETRIM_PERIOD - 1)) begin
                        if (!e_carry) begin
                            n.tap_q = tap_q; n.fine_q = fine_q;   // held
                            e_trim = 1'b1; e_tpol = 1'b0; e_tctx = X_RETRIM;
                        end
                    end else n.rt_cnt = rt_cnt + 8'd1;
                end
            end
            // -------------------------------------------------- monitor
            S_MV, S_MV0, S_MG1, S_MG2: begin
                code = sar_step(mcode_q, sbit, dec);
                if (sbit != 3'd0) begin
                    n.sbit = sbit - 3'd1;
                    n.mcode_q = code;
                end else begin
                    code = sar_last(mcode_q, dec);
                    n.mcode_q = MID;
                    e_msar = 1'b1;
                    unique case (st)
                        S_MV: begin
                            n.r_mv = code; n.st = S_MV0; n.trim_q = 1'b1;
                        end
                        S_MV0: begin
                            n.r_mv0 = code; n.st = S_MG1; n.trim_q = 1'b0;
                            n.r_mdown = (r_mv > code);
                            if (r_mv > code) n.fine_q = (mr_fine >= 6'd8) ? mr_fine - 6'd8 : 6'd0;
                            else             n.fine_q = (mr_fine <= 6'd55) ? mr_fine + 6'd8 : 6'd63;
                        end
                        S_MG1: begin
                            n.r_mg1 = code; n.st = S_MG2;
                            if (r_mdown) n.fine_q = (mr_fine >= 6'd16) ? mr_fine - 6'd16 : 6'd0;
                            else         n.fine_q = (mr_fine <= 6'd47) ? mr_fine + 6'd16 : 6'd63;
                        end
                        default: begin                  // S_MG2
                            n.r_mg2 = code;
                            e_msar = 1'b0;
                            n.fine_q = mr_fine;
                            e_trim = 1'b1; e_tpol = 1'b1; e_tctx = X_MFALL;
                        end
                    endcase
                end
            end
            default: n.st = S_IDLE;
        endcase

        // ---- PERIOD from the falling lock, over two updates
        if (p_step == 2'd1) begin
            n.p_dtap = 6'({1'b0, r_mftap} - {1'b0, mr_tap});
            n.p_dfine = 7'({1'b0, r_mffine} - {1'b0, mr_fine});
            n.p_step = 2'd2;
        end else if (p_step == 2'd2) begin
            hdist = $signed({{7{p_dtap[5]}}, p_dtap}) * $signed({7'd0, p_c})
                    + $signed({{6{p_dfine[6]}}, p_dfine});
            n.r_period = hdist[11:0];
            n.r_mvalid = 1'b1;
            n.p_step = 2'd0;
        end

        // ---- entries
        if (e_trim) begin
            n.st = S_TRIM; n.ctx = e_tctx;
            n.trim_q = 1'b1; n.pol_q = e_tpol;
            if (e_tpol == 1'b0) n.r_trim_before = r_trim_after;   // the rising code in place
            n.tcode_q = MID; n.sbit = 3'd7;
        end
        if (e_msar) begin
            n.mcode_q = MID; n.sbit = 3'd7;
        end
        if (e_search) begin
            n.st = S_SEARCH; n.ctx = e_sctx;
            n.s_first = 1'b1; n.s_down = e_sdown; n.s_from = e_stap;
            if (e_sctx == X_START) n.pol_q = 1'b0;
        end
        if (e_meas) begin
            n.st = S_MEAS; n.m_ph = P_ZK; n.m_k = e_ktap; n.m_up = 1'b0;
            n.m_sw = 1'b0; n.m_cok = 1'b0;
            n.tap_q = e_ktap; n.fine_q = 6'd32; n.sbit = 3'd5;
        end
        if (e_trim || e_search || e_meas || e_track || e_msar) n.cr_on = 1'b0;
        if (e_track) begin
            n.st = S_TRACK;
            n.tap_q = e_ttap; n.fine_q = e_tfine;
            n.t_have = 1'b0; n.t_run = 4'd0; n.rt_cnt = 8'd0;
            n.w_cnt = 4'd0; n.w_sum = 10'd0; n.w_min = 6'd63; n.w_max = 6'd0; n.w_ok = 1'b1;
        end
        // ---- loss of lock: a tracking event, or the watchdog's restart
        if (e_lolev || wd_restart) begin
            if (lock_q || lol_q) begin
                n.lol_q = 1'b1;
                if (lock_q && r_lolcnt != 6'd63) n.r_lolcnt = r_lolcnt + 6'd1;
            end
            n.lock_q = 1'b0;
        end

        // ---- watchdog (DR3): preset codes, new search
        if (wd_fire) begin
            n.wd_q = 1'b1; n.cr_on = 1'b0;
            n.tap_q = TAP_RST; n.fine_q = FINE_RST;
            if (wd_restart) begin
                n.st = S_SEARCH; n.ctx = X_START;
                n.s_first = 1'b1; n.s_down = 1'b0; n.s_from = 5'd0;
                n.trim_q = 1'b0; n.pol_q = 1'b0; n.mcode_q = MID;
                n.tcode_q = r_trim_after;        // a trim, a shifted MEAS or the falling trim ends here
            end
        end

        // ---- stop
        if (!r_start || !run) begin
            n.st = S_IDLE; n.ctx = X_START;
            n.tap_q = TAP_RST; n.fine_q = FINE_RST;
            n.trim_q = 1'b0; n.pol_q = 1'b0; n.lock_q = 1'b0;
            n.tcode_q = r_trim_after; n.mcode_q = MID;
            n.cr_on = 1'b0;
        end
        return n;
    endfunction

    // Evaluate the next state for both values of the decision and let the
    // decision select at the last gate, because sign and mon_sign settle
    // late in the update (timing contract).
    loop_t next_dec0, next_dec1, next;
    logic  monitoring, decision;
    always_comb next_dec0 = next_state(1'b0);
    always_comb next_dec1 = next_state(1'b1);
    assign monitoring = (st == S_MV) || (st == S_MV0) || (st == S_MG1) || (st == S_MG2);
    assign decision   = monitoring ? mon_sign : sign;
    assign next       = decision ? next_dec1 : next_dec0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            r_start <= 1'b1; r_retrim_en <= 1'b1; r_tpre <= 1'b0; r_tofs <= 1'b0;
            r_wd_en <= 1'b1; r_fast <= 1'b0; mon_req <= 1'b0;
            c_b1 <= 6'd30; c_a1 <= 6'd30; v_b1 <= 1'b0; v_a1 <= 1'b0;
            for (int i = 0; i < C_FAR; i++) begin c_bf[i] <= 6'd30; c_af[i] <= 6'd30; end
            v_bf <= '0; v_af <= '0;
            r_ptap <= TAP_RST; r_pfine <= FINE_RST; r_tofs_v <= 8'd0;
            r_trim_before <= MID; r_trim_after <= MID;
            r_mv <= 8'd0; r_mv0 <= 8'd0; r_mg1 <= 8'd0; r_mg2 <= 8'd0; r_mftrim <= 8'd0;
            r_mftap <= 5'd0; r_mffine <= 6'd0; r_mfc <= 6'd0; r_mdown <= 1'b0;
            r_mvalid <= 1'b0; r_period <= 12'd0;
            p_c <= 6'd0; p_dtap <= 6'd0; p_dfine <= 7'd0; p_step <= 2'd0;
            r_cunmeas <= 1'b0; r_sfail <= 1'b0; r_trail <= 1'b0; r_lolcnt <= 6'd0;
            st <= S_IDLE; ctx <= X_START;
            tap_q <= TAP_RST; fine_q <= FINE_RST;
            trim_q <= 1'b0; pol_q <= 1'b0; lock_q <= 1'b0; lol_q <= 1'b0; wd_q <= 1'b0;
            tcode_q <= MID; mcode_q <= MID; sbit <= 3'd7;
            settle_cnt <= '0;
            s_first <= 1'b1; s_pvalid <= 1'b0; s_prev <= 1'b0; s_down <= 1'b0; s_from <= 5'd0;
            m_ph <= P_ZK; m_k <= 5'd0; m_L <= 5'd0; m_zL <= 6'd0; m_zo <= 6'd0; m_up <= 1'b0;
            m_okdn <= 1'b0; m_okup <= 1'b0; m_cdn <= 6'd0; m_cup <= 6'd0;
            m_sw <= 1'b0; m_cok <= 1'b0;
            cr_on <= 1'b0; cr_up <= 1'b0; cr_first <= 1'b0; cr_n <= 3'd0;
            t_run <= 4'd0; t_last <= 1'b0; t_have <= 1'b0;
            w_cnt <= 4'd0; w_sum <= 10'd0; w_min <= 6'd63; w_max <= 6'd0; w_ok <= 1'b1;
            rt_cnt <= 8'd0; mr_tap <= TAP_RST; mr_fine <= FINE_RST;
        end else begin
            r_start <= next.r_start; r_retrim_en <= next.r_retrim_en;
            r_tpre <= next.r_tpre; r_tofs <= next.r_tofs; r_wd_en <= next.r_wd_en;
            r_fast <= next.r_fast; mon_req <= next.mon_req; c_b1 <= next.c_b1;
            c_a1 <= next.c_a1; v_b1 <= next.v_b1; v_a1 <= next.v_a1;
            c_bf <= next.c_bf; c_af <= next.c_af; v_bf <= next.v_bf;
            v_af <= next.v_af; r_ptap <= next.r_ptap; r_pfine <= next.r_pfine;
            r_tofs_v <= next.r_tofs_v; r_trim_before <= next.r_trim_before;
            r_trim_after <= next.r_trim_after; r_mv <= next.r_mv;
            r_mv0 <= next.r_mv0; r_mg1 <= next.r_mg1; r_mg2 <= next.r_mg2;
            r_mftrim <= next.r_mftrim; r_mftap <= next.r_mftap;
            r_mffine <= next.r_mffine; r_mfc <= next.r_mfc;
            r_mdown <= next.r_mdown; r_mvalid <= next.r_mvalid;
            r_period <= next.r_period; p_c <= next.p_c; p_dtap <= next.p_dtap;
            p_dfine <= next.p_dfine; p_step <= next.p_step; r_cunmeas <= next.r_cunmeas;
            r_sfail <= next.r_sfail; r_trail <= next.r_trail;
            r_lolcnt <= next.r_lolcnt; st <= next.st; ctx <= next.ctx;
            tap_q <= next.tap_q; fine_q <= next.fine_q; trim_q <= next.trim_q;
            pol_q <= next.pol_q; lock_q <= next.lock_q; lol_q <= next.lol_q;
            wd_q <= next.wd_q; tcode_q <= next.tcode_q; mcode_q <= next.mcode_q;
            sbit <= next.sbit; settle_cnt <= next.settle_cnt;
            s_first <= next.s_first; s_pvalid <= next.s_pvalid;
            s_prev <= next.s_prev; s_down <= next.s_down; s_from <= next.s_from;
            m_ph <= next.m_ph; m_k <= next.m_k; m_L <= next.m_L; m_zL <= next.m_zL;
            m_zo <= next.m_zo; m_up <= next.m_up; m_okdn <= next.m_okdn;
            m_okup <= next.m_okup; m_cdn <= next.m_cdn; m_cup <= next.m_cup;
            m_sw <= next.m_sw; m_cok <= next.m_cok; cr_on <= next.cr_on;
            cr_up <= next.cr_up; cr_first <= next.cr_first; cr_n <= next.cr_n;
            t_run <= next.t_run; t_last <= next.t_last; t_have <= next.t_have;
            w_cnt <= next.w_cnt; w_sum <= next.w_sum; w_min <= next.w_min;
            w_max <= next.w_max; w_ok <= next.w_ok; rt_cnt <= next.rt_cnt;
            mr_tap <= next.mr_tap; mr_fine <= next.mr_fine;
        end
    end

    // ------------------------------------------------------------ outputs
    assign tap       = tap_q;
    assign fine      = fine_q;
    assign strobe    = clk;
    assign trim      = trim_q;
    assign pol       = pol_q;
    assign trim_code = tcode_q;
    assign mon_code  = mcode_q;
    assign lock      = lock_q;
    assign lol       = lol_q;
    assign wd_pre    = wd_q;

    // ------------------------------------------------------------ read port
    always_comb begin
        unique case (rd_addr)
            4'd0:  rd_data = {9'd0, r_fast, r_wd_en, r_tofs, r_tpre, r_retrim_en, 1'b0, r_start};
            4'd1:  rd_data = {r_lolcnt, 1'b0, r_trail, r_sfail, r_cunmeas, lol_q, lock_q, st};
            4'd2:  rd_data = {5'd0, fine_q, tap_q};
            4'd3:  rd_data = {1'b0, v_a1, c_a1, 1'b0, v_b1, c_b1};
            4'd4:  rd_data = {5'd0, r_pfine, r_ptap};
            4'd5:  rd_data = {8'd0, r_tofs_v};
            4'd6:  rd_data = {r_trim_after, r_trim_before};
            4'd7:  rd_data = {r_mv0, r_mv};
            4'd8:  rd_data = {r_mg2, r_mg1};
            4'd9:  rd_data = {4'd0, r_mdown, r_mffine, r_mftap};
            4'd10: rd_data = {2'd0, r_mfc, r_mftrim};
            4'd11: rd_data = {r_mvalid, 3'd0, r_period};
            default: rd_data = 16'd0;
        endcase
    end

endmodule
