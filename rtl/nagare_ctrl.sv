// nagare_ctrl: control logic of the nagare-spread PLL (sg13g2_stdcell).
//
// ref_clk domain (150 MHz): start-up sequencer, frequency race and binary search of the bank,
// phase estimator, lock detector, status word. fb_clk domain (nagare_fb): Gray count of
// feedback edges, MASH 1-1 and the p[3:0] register.
//
// Cold start: reset -> osc_en, start-up wait -> search (cp_en 0, preset 1) -> FLOCK -> phase
// step (coarse, fine) -> baseline, preset 0, cp_en 1 -> lock. cal_fail stops the sequence with
// preset held.
//
// The frequency race. Each comparison holds the divider in reset for RST_CYC ref cycles and
// releases it on ref edge 0; the divider's k-th rising edge then comes at k N T_vco + b (b the
// restart latency, 0 < b < T_ref). At ref edge W the feedback is fast when its W-th edge came
// first. The pfd's tristate state is UP at edge 0 (no fb edge during the reset) and, while the
// feedback is within b of the reference (every close decision, as W >= 2b/(g s T_ref)), fb
// edge k pairs with ref edge k, so early at ref edge W is exactly that answer. Coarse counts
// decide the rest: W-2 or fewer fb edges by ref edge W is slow whatever early says; K+1 or more
// by ref edge K >= W is fast. The second check catches a feedback faster by more than b a
// period, whose first edge beats ref edge 1, so that the pfd pairs fb edge k with ref edge
// k-1 and early reads low: K >= (T_ref + |skew|) / b_min catches it (K = 16 for b >= 0.5 ns).
// Race compensation: the last raced divide cycle is shortened by B_CYC oscillator periods
// (p = 14 - B_CYC for that one cycle; the rule for B_CYC is beside the parameter), which
// leaves a residual r = b - B_CYC T_vco, 0 <= r < b_max - B_CYC T_vco + T_vco, in place of b:
// W(g) >= 2 r / (g s T_ref) then, and the readings at all gains come closer to one
// threshold, so the search walks less at gain 1. The first raced edges still come late by b,
// which keeps the pairing above.
// Fast raises the code (more capacitance, lower frequency). The gain starts at 16 and halves
// on each change of direction; a move past 0 or 63 pins the code and halves the gain too.
// A race reads slow for a code up to beta = r/(W s T_ref) below the target (beta >= 0, a
// fraction of a code at gain 1). A change of direction at gain 1 is FLOCK (the gain would
// halve below 1); the baseline is the slow code of the last two, the current code or the one
// above it, within (-beta, 1) code of the target. A pin at gain 1 is cal_fail, as is a window
// without a feedback edge.
//
// The phase step. The divider is restarted on a ref edge, so the feedback starts late by b;
// the fraction is then offset to F_PH (N = 29 + F_PH/2^16 < 30, the feedback edge only
// advances, 0.47 of an oscillator period a cycle with F_PH = 34734, about 0.1 ns) until early
// goes from 0 to 1 (only that transition ends it) and the modulator is idle again (N = 30).
// The news reaches the fb domain two to four fb cycles late, so the feedback has overshot by
// up to about two oscillator periods (or, with the MASH's swing and the residual frequency
// error, come back late). The fine stage moves the feedback edge one oscillator period at a
// time, by one divide cycle of 31 (later; the divider's top) or 29 (earlier), reading early
// RT_WAIT cycles after each: earlier while it reads 0 and has not read 1, later while it
// reads 1; the first 0 after a 1 ends the step, with the feedback edge after its reference
// edge by less than one oscillator period (the finest step a divider edge can take) plus the
// drift of RT_WAIT cycles at the baseline code. Then preset 0 and cp_en 1.
//
// Inputs early and inwin come from flops in the pfd clocked by ref (and delayed ref); they are
// taken here on the falling edge of ref_clk, half a period from their change, so a clock-tree
// skew of less than T_ref/2 between the pfd and this block cannot shift them by a cycle.
//
// Not built yet (outputs held): loss of lock (lol = 0), spread profile (wide = 0), standby,
// register writes (reg_rdata is a status word at address 0), recalibration.
`timescale 1ns/1ps
module nagare_ctrl #(
    parameter int          T_START  = 45,     // start-up wait, ref cycles (0.3 us)
    parameter int          WARM     = 16,     // last cycles of it with the divider running
    parameter int          RST_CYC  = 3,      // divider held in reset for each restart
    // W(g) >= 2 r_max / (g s T_ref): r_max = 1.017 ns, the race's largest residual lateness
    // (ss, below), s = 0.0024 (a bank step of 11 MHz at 4.5 GHz; 12.1 MHz at tt), T_ref
    // 6.667 ns: W1 >= 127.1, W2 >= 63.6, W4 >= 31.8, W8 >= 15.9, W16 >= 7.9.
    parameter int          W16 = 8, W8 = 16, W4 = 32, W2 = 64, W1 = 128, // W(g)
    parameter int          K16      = 16,     // coarse fast check at gain 16 (T_ref / b_min)
    parameter int          PH_MAX   = 63,     // coarse phase step limit, ref cycles
    parameter logic [15:0] F_PH     = 16'd34734, // phase step fraction: N = 29.53 (offset 0.47)
    parameter int          RT_WAIT  = 6,      // ref cycles from a change of p to reading early
    parameter int          RT_MAX   = 8,      // fine steps before cal_fail
    // B_CYC: oscillator periods taken off the race's last divide cycle (p = 14 - B_CYC; p3
    // stays 1, so the change is within the divider's 24..31 group). Rule: B_CYC periods at the
    // bank's slowest (code 63, vctrl 0.3 V: the longest period a race meets) must not exceed
    // the least total lateness L of the W-th fb edge behind ref edge W,
    //   L = t_logic + b + t_early   (logic's div_rst clock-to-output, divider restart latency,
    //                                fb lead at which the pfd's early flips)
    // Measured, schematic with estimated wire loads: b 1.178..1.511 ns tt, 1.381..1.603 ss,
    // 0.674..0.896 ff (divider bench, 4.5 GHz, N = 30, over the release phases); t_early 14 ps
    // tt, 25 ss, 14 ff (pump bench); t_logic 0.5 ns (an estimate until the routed delay is
    // known). L_min = 1.692 tt, 1.906 ss, 1.188 ff ns; slowest period 0.2445 tt (4.09 GHz),
    // 0.2532 ss (3.95), 0.2375 ff (4.21): B_CYC <= 6.9, 7.5, 5.0 -> 5. At 4.5 GHz, where a
    // race is close, 5 periods are 1.111 ns, leaving r = L - 1.111 = 0.077..0.299 ns ff,
    // 0.581..0.914 tt, 0.795..1.017 ss (r_max for W above). Redo when b, t_early or the
    // routed t_logic change.
    parameter int          B_CYC    = 5,      // race compensation, oscillator periods
    parameter int          LOCK_RUN = 32,     // consecutive inwin cycles for lock
    parameter int          NOLOCK   = 600     // cycles after cp_en without lock: cal_fail (4 us)
) (
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    input  logic        early,
    input  logic        inwin,
    output logic [5:0]  bank,
    output logic [3:0]  p,
    output logic        div_rst,
    output logic        cp_en,
    output logic        preset,
    output logic        osc_en,
    output logic        lock,
    output logic        lol,
    output logic        flock,
    output logic        cal_fail,
    output logic        wide
);
    localparam int GW = 8;

    typedef enum logic [3:0] {
        S_START, S_WARM, S_CRST, S_CRUN, S_PRST, S_PRUN, S_PFINE, S_CP, S_FAIL
    } state_t;

    state_t state;
    logic        rst_ref_n;
    logic [9:0]  cnt;                // cycle counter of the current state (k in a race)
    logic [5:0]  code;               // bank code under test; the baseline after FLOCK
    logic [2:0]  gi;                 // gain index: gain = 16 >> gi
    logic        dir_valid, dir_up;  // last decision
    logic        go;                 // phase step: offset the fraction
    logic        ret_tog, ret_dir;   // phase step: one divide cycle of 31 (dir 1) or 29 per toggle
    logic        seen1;              // fine stage: early has read 1
    logic [3:0]  rt;                 // fine steps taken
    logic [7:0]  race_last;          // fb domain: the race's last cycle, W - 1; 0 off
    logic        e_neg, i_neg, ew, eprev;
    logic [GW-1:0] gray, gs1, gs2, gbin, g0, nw, nk_now, nw_now;
    logic [5:0]  inrun;
    logic [4:0]  wcnt;
    logic        win_ok, win_valid;

    // ---------------- reset, crossings -------------------------------------------------
    nagare_rst_sync u_rst (.clk(ref_clk), .arst_n(rst_n), .rst_n(rst_ref_n));

    nagare_fb #(.GW(GW)) u_fb (
        .fb_clk(fb_clk), .rst_n(rst_n), .div_rst(div_rst), .go(go), .frac(F_PH),
        .ret_tog(ret_tog), .ret_dir(ret_dir), .race_last(race_last), .p_race(4'(14 - B_CYC)),
        .p(p), .gray(gray));

    always_ff @(posedge ref_clk or negedge rst_ref_n)   // Gray count, two flops
        if (!rst_ref_n) begin gs1 <= '0; gs2 <= '0; end
        else            begin gs1 <= gray; gs2 <= gs1; end

    function automatic logic [GW-1:0] gray2bin(input logic [GW-1:0] g);
        for (int i = 0; i < GW; i++) gray2bin[i] = ^(g >> i);
    endfunction
    assign gbin = gray2bin(gs2);

    always_ff @(negedge ref_clk or negedge rst_ref_n)   // pfd flags, mid-cycle
        if (!rst_ref_n) begin e_neg <= 1'b0; i_neg <= 1'b0; end
        else            begin e_neg <= early; i_neg <= inwin; end

    // ---------------- race parameters by gain ------------------------------------------
    function automatic logic [7:0] w_of(input logic [2:0] g);
        case (g)
            3'd0: w_of = 8'(W16);
            3'd1: w_of = 8'(W8);
            3'd2: w_of = 8'(W4);
            3'd3: w_of = 8'(W2);
            default: w_of = 8'(W1);
        endcase
    endfunction
    function automatic logic [7:0] k_of(input logic [2:0] g);
        k_of = (g == 3'd0 && K16 > W16) ? 8'(K16) : w_of(g);
    endfunction

    logic [7:0] W, K;
    logic       fast, dead, change, pin;
    logic [5:0] gain, gain_h, next_code;
    logic [6:0] target;
    assign W = w_of(gi);
    assign K = k_of(gi);
    assign gain   = 6'd16 >> gi;
    assign gain_h = 6'd8 >> gi;                  // gain after halving
    assign nk_now = gbin - g0;                   // fb edges by ref edge K, read at k = K + 1
    assign nw_now = (K == W) ? nk_now : nw;      // fb edges by ref edge W
    assign dead   = (nw_now == '0);
    assign fast   = ({1'b0, nw_now} + 9'd2 > {1'b0, W}) && ((nk_now > K) || ew);
    assign change = dir_valid && (fast != dir_up);

    logic [5:0] g_move;                          // next code, and whether it is pinned
    assign g_move    = change ? gain_h : gain;
    assign target    = fast ? {1'b0, code} + {1'b0, g_move} : {1'b0, code} - {1'b0, g_move};
    assign pin       = target[6];                // above 63, or below 0 (borrow)
    assign next_code = !pin ? target[5:0] : (fast ? 6'd63 : 6'd0);

    // ---------------- sequencer ---------------------------------------------------------
    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) begin
            state <= S_START; cnt <= '0;
            code <= 6'd32; gi <= '0; dir_valid <= 1'b0; dir_up <= 1'b0;
            osc_en <= 1'b0; div_rst <= 1'b1; preset <= 1'b1; cp_en <= 1'b0;
            flock <= 1'b0; cal_fail <= 1'b0; go <= 1'b0;
            ret_tog <= 1'b0; ret_dir <= 1'b0; seen1 <= 1'b0; rt <= '0;
            ew <= 1'b0; eprev <= 1'b1; g0 <= '0; nw <= '0; race_last <= '0;
        end else begin
            cnt <= cnt + 1'b1;
            case (state)
                S_START: begin                   // oscillator and bias settle, divider held
                    osc_en <= 1'b1;
                    if (cnt == 10'(T_START - WARM - 1)) begin
                        div_rst <= 1'b0; cnt <= '0; state <= S_WARM;
                    end
                end
                S_WARM:                          // divider runs: fb domain leaves reset
                    if (cnt == 10'(WARM - 1)) begin
                        div_rst <= 1'b1; cnt <= '0; state <= S_CRST;
                    end
                S_CRST, S_PRST: begin            // divider held; release on a ref edge
                    if (cnt == 10'd1)                // fb domain in clear: safe to change
                        race_last <= (state == S_CRST && B_CYC != 0) ? W - 8'd1 : 8'd0;
                    if (cnt == 10'(RST_CYC - 1)) begin
                        div_rst <= 1'b0; cnt <= '0; g0 <= gbin; eprev <= 1'b1;
                        case (state)
                            S_CRST:  state <= S_CRUN;
                            default: begin state <= S_PRUN; go <= 1'b1; end
                        endcase
                    end
                end
                S_CRUN: begin                    // race: cnt = k, the ref edges since release
                    if (cnt == 10'(W))     ew <= e_neg;        // early at ref edge W
                    if (cnt == 10'(W) + 1) nw <= gbin - g0;    // fb edges by ref edge W
                    if (cnt == 10'(K) + 1) begin               // decide
                        cnt <= '0; dir_valid <= 1'b1; dir_up <= fast;
                        if (dead) state <= S_FAIL;             // no divider edge in a window
                        else if (gi == 3'd4 && change) begin   // the gain would halve below 1
                            flock <= 1'b1;                     // baseline: the slow code
                            if (fast && code != 6'd63) code <= code + 6'd1;
                            div_rst <= 1'b1; state <= S_PRST;
                        end else if (gi == 3'd4 && pin) begin
                            state <= S_FAIL;                   // pinned at gain 1, full W
                        end else begin
                            code <= next_code;
                            if (change || pin) gi <= gi + 1'b1;
                            div_rst <= 1'b1; state <= S_CRST;
                        end
                    end
                end
                S_PRUN:                          // coarse: advance until early rises
                    if (cnt != '0) begin
                        eprev <= e_neg;
                        if (e_neg && !eprev) begin
                            go <= 1'b0; cnt <= '0; rt <= '0; seen1 <= 1'b0; state <= S_PFINE;
                        end else if (cnt == 10'(PH_MAX))
                            state <= S_FAIL;
                    end
                S_PFINE:                         // fine: +-1 oscillator period a step
                    if (cnt == 10'(RT_WAIT)) begin
                        cnt <= '0;
                        if (!e_neg && seen1) begin       // late again after a retard: done
                            preset <= 1'b0; cp_en <= 1'b1; g0 <= gbin; state <= S_CP;
                        end else if (rt == 4'(RT_MAX))
                            state <= S_FAIL;
                        else begin
                            ret_tog <= ~ret_tog; ret_dir <= e_neg; rt <= rt + 1'b1;
                            if (e_neg) seen1 <= 1'b1;
                        end
                    end
                S_CP: begin
                    if (wcnt == 5'd31) g0 <= gbin;       // window mark for the lock detector
                    if (!lock && cnt == 10'(NOLOCK)) state <= S_FAIL;
                    else if (lock) cnt <= cnt;
                end
                S_FAIL: begin                    // stop, vctrl held at vmid
                    cal_fail <= 1'b1; preset <= 1'b1; cp_en <= 1'b0; div_rst <= 1'b0;
                    go <= 1'b0; cnt <= cnt;
                end
                default: state <= S_FAIL;
            endcase
        end

    assign bank = code;

    // ---------------- lock detector (with the pump on) -----------------------------------
    // fb edges in each window of 32 ref cycles: nk_now = gbin - g0, g0 taken at each window
    // mark (g0 is the race's base during the search; the two never overlap).
    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) begin
            inrun <= '0; wcnt <= '0; win_ok <= 1'b0; win_valid <= 1'b0; lock <= 1'b0;
        end else if (state != S_CP) begin
            inrun <= '0; wcnt <= '0; win_ok <= 1'b0; win_valid <= 1'b0;
        end else begin
            inrun <= !i_neg ? '0 : (inrun == 6'd63) ? inrun : inrun + 1'b1;
            wcnt  <= wcnt + 1'b1;
            if (wcnt == 5'd31) begin             // a window of 32 ref cycles
                win_valid <= 1'b1;
                win_ok <= (nk_now >= GW'(31)) && (nk_now <= GW'(33));
            end
            if (win_valid && win_ok && inrun >= 6'(LOCK_RUN)) lock <= 1'b1;   // sticky until LOL
        end

    // ---------------- outputs not built yet ----------------------------------------------
    assign lol  = 1'b0;
    assign wide = 1'b0;
    assign reg_rdata = (reg_addr == 4'd0)               // status word at address 0
        ? {lock, lol, flock, cal_fail, cp_en, preset, osc_en, div_rst, 2'b00, bank} : 16'd0;
    logic unused_ok;
    assign unused_ok = &{1'b0, reg_wdata, reg_we};
endmodule
