// Control logic of the nagare-spread PLL on the reference clock.
`timescale 1ns/1ps
module nagare_ctrl #(
    parameter int          T_START    = 45,     // start-up wait, 0.3 us
    parameter int          WARM       = 16,     // its last cycles with the divider running
    parameter int          T_WAKE     = 30,     // oscillator start after standby, 0.2 us
    parameter int          RST_CYC    = 3,      // divider held for each restart
    parameter int          BANK_WAIT  = 3,      // code change to race or phase step, >= 15 ns
    parameter int          W16 = 8, W8 = 16, W4 = 32, W2 = 64, W1 = 128,
    parameter int          K16        = 16,     // coarse fast check at gain 16
    parameter int          PH_MAX     = 63,     // coarse phase step limit
    parameter logic [15:0] F_PH       = 16'd34734,
    parameter int          RT_WAIT    = 6,      // change of p to reading early
    parameter int          RT_MAX     = 31,     // fine phase steps before cal_fail
    parameter int          B_CYC      = 5,      // race compensation, oscillator periods
    parameter int          LOCK_RUN   = 32,
    parameter int          LOL_RUN    = 32,
    parameter int          LOL_DIFF   = 2,
    parameter int          NOLOCK     = 600,    // 4 us
    parameter int          WIDE_HOLD  = 256,    // wide window kept after the spread ends
    parameter int          RECAL_HOLD = 4800,   // lock held before a recalibration counts as good
    parameter int          AMP_WAIT   = 16,     // tail step to comparator reading, ref cycles
    parameter logic [3:0]  TAIL_RESET = 4'd8,   // tail code out of reset
    parameter int          SPR_DEPTH  = 9829,
    parameter int          SPR_STEP   = 1073    // 4.19 in 1/256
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
    input  logic        amp_high,
    output logic [5:0]  bank,
    output logic [3:0]  p,
    output logic [3:0]  tail,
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
    localparam logic [15:0] F_PH_MAX = 16'd34734;    // offset of at least 0.47

    typedef enum logic [3:0] {
        S_START, S_WARM, S_CRST, S_CRUN, S_PRST, S_PRUN, S_PFINE, S_CP, S_FAIL, S_STBY, S_WAKE,
        S_AMP
    } state_t;

    localparam int C_SPREAD = 0, C_STANDBY = 1, C_RECAL = 2, C_SKIP = 3;

    state_t state;
    logic        rst_ref_n;
    logic [9:0]  cnt;
    logic [5:0]  code, code_d;
    logic [3:0]  bank_age;
    logic        bank_ok;
    logic [2:0]  gi;                 // gain = 16 >> gi
    logic        dir_valid, dir_up;
    logic        go;
    logic        ret_tog, ret_dir;
    logic        seen1;
    logic [4:0]  rt;
    logic [7:0]  race_last;
    logic        e_neg, i_neg, ew, eprev;
    logic [GW-1:0] gray, gs1, gs2, gbin, g0, nw, nk_now, nw_now, n_prev;
    logic [5:0]  inrun, outrun;
    logic [4:0]  wcnt;
    logic        wmark, win_ok, win_valid, prev_valid, lock_seen, lose;
    logic [12:0] held;
    logic        recal;
    logic        spr_run, spr_busy;
    logic [8:0]  wide_cnt;
    logic        amp_q;              // comparator reading, one ref cycle after its latch
    logic        amp_base;           // amplitude search at the baseline, not at code 63
    logic        amp_zero;           // the last step, code 0 on trial
    logic [1:0]  amp_bit;
    logic [3:0]  amp_keep;

    // REGISTERS
    logic [3:0]  ctrl;
    logic [5:0]  code_reg;
    logic [15:0] frac_reg;
    logic [13:0] depth_reg;
    logic [11:0] step_reg;
    logic [5:0]  lock_run_reg, lol_run_reg;
    logic [3:0]  lol_diff_reg;
    logic [9:0]  nolock_reg;
    logic [3:0]  tail_reg;
    logic        tail_hold;          // tail_reg in force, no amplitude search
    logic [5:0]  amp_wait_reg;
    logic        ph_busy, spr_locked;

    function automatic logic [15:0] clamp(input logic [15:0] v, input logic [15:0] lo,
                                          input logic [15:0] hi);
        clamp = (v < lo) ? lo : (v > hi) ? hi : v;
    endfunction

    assign ph_busy    = (state == S_PRST) || (state == S_PRUN) || (state == S_PFINE);
    assign spr_locked = ctrl[C_SPREAD] || spr_busy;

    // The register file takes the raw rst_n, so a write on the first ref edge after release is
    // kept. Its release cannot upset a flop, because each one holds its reset value until written.
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            ctrl <= '0; code_reg <= 6'd32; frac_reg <= F_PH;
            depth_reg <= 14'(SPR_DEPTH); step_reg <= 12'(SPR_STEP);
            lock_run_reg <= 6'(LOCK_RUN); lol_run_reg <= 6'(LOL_RUN);
            lol_diff_reg <= 4'(LOL_DIFF); nolock_reg <= 10'(NOLOCK);
            tail_reg <= TAIL_RESET; tail_hold <= 1'b0; amp_wait_reg <= 6'(AMP_WAIT);
        end else if (reg_we)
            case (reg_addr)
                4'd1: ctrl         <= reg_wdata[3:0];
                4'd2: code_reg     <= 6'(clamp(reg_wdata, 16'd0, 16'd63));
                4'd3: if (!ph_busy) frac_reg <= clamp(reg_wdata, 16'd0, F_PH_MAX);
                4'd4: if (!spr_locked) depth_reg <= 14'(clamp(reg_wdata, 16'd16, 16'd9829));
                4'd5: if (!spr_locked) step_reg  <= 12'(clamp(reg_wdata, 16'd1, 16'd2047));
                4'd6: lock_run_reg <= 6'(clamp(reg_wdata, 16'd8, 16'd63));
                4'd7: lol_run_reg  <= 6'(clamp(reg_wdata, 16'd8, 16'd63));
                4'd8: lol_diff_reg <= 4'(clamp(reg_wdata, 16'd2, 16'd15));
                4'd9: nolock_reg   <= 10'(clamp(reg_wdata, 16'd150, 16'd1023));
                4'd10: begin tail_reg <= reg_wdata[3:0]; tail_hold <= reg_wdata[4]; end
                4'd11: amp_wait_reg <= 6'(clamp(reg_wdata, 16'd4, 16'd63));
                default: ;
            endcase

    always_comb
        case (reg_addr)
            4'd0: reg_rdata = {lock, lol, flock, cal_fail, cp_en, preset, osc_en, div_rst,
                               state == S_STBY, spr_busy, bank};
            4'd1: reg_rdata = {12'd0, ctrl};
            4'd2: reg_rdata = {10'd0, code_reg};
            4'd3: reg_rdata = frac_reg;
            4'd4: reg_rdata = {2'd0, depth_reg};
            4'd5: reg_rdata = {4'd0, step_reg};
            4'd6: reg_rdata = {10'd0, lock_run_reg};
            4'd7: reg_rdata = {10'd0, lol_run_reg};
            4'd8: reg_rdata = {12'd0, lol_diff_reg};
            4'd9: reg_rdata = {6'd0, nolock_reg};
            4'd10: reg_rdata = {10'd0, state == S_AMP, tail_hold, tail};
            4'd11: reg_rdata = {10'd0, amp_wait_reg};
            default: reg_rdata = '0;
        endcase

    // RESET AND CROSSINGS
    nagare_rst_sync u_rst (.clk(ref_clk), .arst_n(rst_n), .rst_n(rst_ref_n));

    nagare_fb #(.GW(GW)) u_fb (
        .fb_clk(fb_clk), .rst_n(rst_n), .div_rst(div_rst), .go(go), .frac(frac_reg),
        .ret_tog(ret_tog), .ret_dir(ret_dir), .race_last(race_last), .p_race(4'(14 - B_CYC)),
        .spr_en(ctrl[C_SPREAD]), .spr_gate(cp_en), .spr_top({depth_reg, 8'd0}),
        .spr_top_m2({depth_reg, 8'd0} - {9'd0, step_reg, 1'b0}), .spr_step(step_reg),
        .spr_run(spr_run), .p(p), .gray(gray));

    nagare_sync2 u_spr (.clk(ref_clk), .clr_n(rst_ref_n), .d(spr_run), .q(spr_busy));

    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) begin gs1 <= '0; gs2 <= '0; end
        else            begin gs1 <= gray; gs2 <= gs1; end

    function automatic logic [GW-1:0] gray2bin(input logic [GW-1:0] g);
        for (int i = 0; i < GW; i++) gray2bin[i] = ^(g >> i);
    endfunction
    assign gbin = gray2bin(gs2);

    // The pfd's flags are taken on the falling edge, half a period from their change, so a
    // clock-tree skew under T_ref/2 between the pfd and this block cannot shift them a cycle.
    always_ff @(negedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) begin e_neg <= 1'b0; i_neg <= 1'b0; end
        else            begin e_neg <= early; i_neg <= inwin; end

    // amp_high leaves a comparator latched by this same rising edge, so it is synchronous and
    // has a whole period to settle: one flop, no synchroniser.
    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) amp_q <= 1'b0;
        else            amp_q <= amp_high;

    // BANK SETTLING
    // Every race and phase step waits BANK_WAIT edges after any change of the code or the tail,
    // whatever path changed it, because a bit switched off leaves the tank low for a while.
    logic [3:0] tail_d;
    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) begin code_d <= 6'd32; tail_d <= TAIL_RESET; bank_age <= '1; end
        else begin
            code_d   <= code;
            tail_d   <= tail;
            bank_age <= (code != code_d || tail != tail_d) ? 4'd1 :
                        (bank_age == 4'hf) ? bank_age : bank_age + 1'b1;
        end
    assign bank_ok = (code == code_d) && (tail == tail_d) && (bank_age >= 4'(BANK_WAIT - 1));

    // RACE PARAMETERS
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
    logic [5:0] gain, gain_h, next_code, g_move;
    logic [6:0] target;
    assign W      = w_of(gi);
    assign K      = k_of(gi);
    assign gain   = 6'd16 >> gi;
    assign gain_h = 6'd8 >> gi;
    assign nk_now = gbin - g0;
    assign nw_now = (K == W) ? nk_now : nw;
    assign dead   = (nw_now == '0);
    assign fast   = ({1'b0, nw_now} + 9'd2 > {1'b0, W}) && ((nk_now > K) || ew);
    assign change = dir_valid && (fast != dir_up);

    assign g_move    = change ? gain_h : gain;
    assign target    = fast ? {1'b0, code} + {1'b0, g_move} : {1'b0, code} - {1'b0, g_move};
    assign pin       = target[6];                // past 63, or below 0
    assign next_code = !pin ? target[5:0] : (fast ? 6'd63 : 6'd0);

    // SEQUENCER
    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) begin
            state <= S_START; cnt <= '0;
            code <= 6'd32; gi <= '0; dir_valid <= 1'b0; dir_up <= 1'b0;
            osc_en <= 1'b0; div_rst <= 1'b1; preset <= 1'b1; cp_en <= 1'b0;
            flock <= 1'b0; cal_fail <= 1'b0; go <= 1'b0; recal <= 1'b0;
            ret_tog <= 1'b0; ret_dir <= 1'b0; seen1 <= 1'b0; rt <= '0;
            ew <= 1'b0; eprev <= 1'b1; g0 <= '0; nw <= '0; race_last <= '0;
            tail <= TAIL_RESET; amp_base <= 1'b0; amp_zero <= 1'b0; amp_bit <= '0; amp_keep <= '0;
        end else begin
            cnt <= cnt + 1'b1;
            case (state)
                S_START: begin                   // at code 63 for the amplitude search
                    osc_en <= 1'b1;
                    code   <= 6'd63;
                    if (cnt >= 10'(T_START - WARM - 1) && bank_ok) begin
                        div_rst <= 1'b0; cnt <= '0; state <= S_WARM;
                    end
                end

                S_WARM:                          // fb domain leaves reset
                    if (cnt == 10'(WARM - 1)) begin
                        div_rst <= 1'b1; cnt <= '0; state <= S_AMP;
                        amp_bit <= 2'd3; amp_keep <= '0; amp_zero <= 1'b0;
                        if (!tail_hold) tail <= 4'd8;
                        if (ctrl[C_SKIP]) begin
                            flock <= 1'b1; code <= code_reg; amp_base <= 1'b1;
                        end else
                            amp_base <= 1'b0;
                    end

                // Successive approximation from the MSB: a trial that reads 0 is kept, so the
                // search ends on the largest code below the threshold, and one code up is the
                // result. Code 15 reading 0 or code 0 reading 1 is cal_fail.
                S_AMP:
                    if (tail_hold) begin
                        cnt <= '0;
                        if (amp_base) state <= S_PRST;
                        else begin code <= code_reg; state <= S_CRST; end
                    end else if (cnt >= {4'd0, amp_wait_reg} + 10'd1) begin
                        cnt <= '0;
                        if (amp_zero) begin
                            if (amp_q) state <= S_FAIL;
                            else begin
                                tail <= 4'd1;
                                if (amp_base) state <= S_PRST;
                                else begin code <= code_reg; state <= S_CRST; end
                            end
                        end else if (amp_bit != 2'd0) begin
                            amp_keep <= amp_q ? amp_keep : tail;
                            tail     <= (amp_q ? amp_keep : tail) | (4'd1 << (amp_bit - 2'd1));
                            amp_bit  <= amp_bit - 2'd1;
                        end else if (!amp_q && tail == 4'd15)
                            state <= S_FAIL;
                        else if (amp_q && amp_keep == 4'd0) begin
                            amp_zero <= 1'b1; tail <= 4'd0;
                        end else begin
                            tail <= (amp_q ? amp_keep : tail) + 4'd1;
                            if (amp_base) state <= S_PRST;
                            else begin code <= code_reg; state <= S_CRST; end
                        end
                    end

                S_CRST, S_PRST: begin
                    if (cnt == 10'd1)            // fb domain in clear
                        race_last <= (state == S_CRST && B_CYC != 0) ? W - 8'd1 : 8'd0;
                    if (cnt >= 10'(RST_CYC - 1) && bank_ok) begin
                        div_rst <= 1'b0; cnt <= '0; g0 <= gbin; eprev <= 1'b1;
                        if (state == S_CRST) state <= S_CRUN;
                        else begin state <= S_PRUN; go <= 1'b1; end
                    end
                end

                S_CRUN: begin                    // cnt counts ref edges since the release
                    if (cnt == 10'(W))     ew <= e_neg;
                    if (cnt == 10'(W) + 1) nw <= gbin - g0;
                    if (cnt == 10'(K) + 1) begin
                        cnt <= '0; dir_valid <= 1'b1; dir_up <= fast;
                        if (dead) state <= S_FAIL;
                        else if (gi == 3'd4 && change) begin
                            flock <= 1'b1;       // baseline: the slow code of the last two
                            if (fast && code != 6'd63) code <= code + 6'd1;
                            div_rst <= 1'b1; amp_base <= 1'b1; state <= S_AMP;
                            amp_bit <= 2'd3; amp_keep <= '0; amp_zero <= 1'b0;
                            if (!tail_hold) tail <= 4'd8;
                        end else if (gi == 3'd4 && pin) begin
                            flock <= 1'b1;       // end code: the fine range reaches past it
                            div_rst <= 1'b1; amp_base <= 1'b1; state <= S_AMP;
                            amp_bit <= 2'd3; amp_keep <= '0; amp_zero <= 1'b0;
                            if (!tail_hold) tail <= 4'd8;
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

                S_PFINE:                         // fine: one oscillator period a step
                    if (cnt == 10'(RT_WAIT)) begin
                        cnt <= '0;
                        if (!e_neg && seen1) begin
                            preset <= 1'b0; cp_en <= 1'b1; g0 <= gbin; state <= S_CP;
                        end else if (rt == 5'(RT_MAX))
                            state <= S_FAIL;
                        else begin
                            ret_tog <= ~ret_tog; ret_dir <= e_neg; rt <= rt + 1'b1;
                            if (e_neg) seen1 <= 1'b1;
                        end
                    end

                S_CP: begin
                    if (wmark) g0 <= gbin;
                    if (lose && recal)
                        state <= S_FAIL;         // lost again straight after a recalibration
                    else if (lose && ctrl[C_RECAL]) begin
                        code <= 6'd63; gi <= '0; dir_valid <= 1'b0; flock <= 1'b0;
                        preset <= 1'b1; cp_en <= 1'b0; div_rst <= 1'b1; recal <= 1'b1;
                        cnt <= '0; amp_base <= 1'b0; state <= S_AMP;
                        amp_bit <= 2'd3; amp_keep <= '0; amp_zero <= 1'b0;
                        if (!tail_hold) tail <= 4'd8;
                    end else if (ctrl[C_STANDBY]) begin
                        // preset stays 0 so that vctrl holds its locked value on the filter
                        osc_en <= 1'b0; div_rst <= 1'b1; cp_en <= 1'b0; preset <= 1'b0;
                        state <= S_STBY;
                    end else if (!lock_seen && cnt == nolock_reg)
                        state <= S_FAIL;
                    if (held == 13'(RECAL_HOLD)) recal <= 1'b0;
                end

                S_STBY:
                    if (!ctrl[C_STANDBY]) begin
                        osc_en <= 1'b1; cnt <= '0; state <= S_WAKE;
                    end

                S_WAKE:
                    if (cnt >= 10'(T_WAKE - 1)) begin
                        cnt <= '0; state <= S_PRST;
                    end

                S_FAIL: begin                    // stop with vctrl held at vmid
                    cal_fail <= 1'b1; preset <= 1'b1; cp_en <= 1'b0; div_rst <= 1'b0;
                    go <= 1'b0; cnt <= cnt;
                end

                default: state <= S_FAIL;
            endcase
            if (tail_hold) tail <= tail_reg;
        end

    assign bank = code;

    // LOCK AND LOSS OF LOCK
    // Windows of 32 ref cycles. Lock takes the last one and loss of lock the last two (64).
    logic [8:0] n64;
    logic       count_bad;
    assign wmark     = (wcnt == 5'd31);
    assign n64       = {1'b0, nk_now} + {1'b0, n_prev};
    assign count_bad = prev_valid && ((n64 >= 9'd64 + {5'd0, lol_diff_reg}) ||
                                      (n64 + {5'd0, lol_diff_reg} <= 9'd64));
    assign lose      = lock && ((!i_neg && {1'b0, outrun} + 7'd1 >= {1'b0, lol_run_reg}) ||
                                (wmark && count_bad));

    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) begin
            inrun <= '0; outrun <= '0; wcnt <= '0; win_ok <= 1'b0; win_valid <= 1'b0;
            prev_valid <= 1'b0; n_prev <= '0; lock <= 1'b0; lol <= 1'b0; lock_seen <= 1'b0;
            held <= '0;
        end else if (state != S_CP) begin
            inrun <= '0; outrun <= '0; wcnt <= '0; win_ok <= 1'b0; win_valid <= 1'b0;
            prev_valid <= 1'b0; lock <= 1'b0; lock_seen <= 1'b0; held <= '0;
        end else begin
            inrun  <= !i_neg ? '0 : (inrun == 6'd63) ? inrun : inrun + 1'b1;
            outrun <= i_neg ? '0 : (outrun == 6'd63) ? outrun : outrun + 1'b1;
            wcnt   <= wcnt + 1'b1;
            if (wmark) begin
                win_valid  <= 1'b1;
                win_ok     <= (nk_now >= GW'(31)) && (nk_now <= GW'(33));
                n_prev     <= nk_now;
                prev_valid <= win_valid;
            end
            held <= (lock && held != '1) ? held + 1'b1 : lock ? held : '0;
            if (lose) begin
                lock <= 1'b0; lol <= 1'b1;
            end else if (!lock && win_valid && win_ok && inrun >= lock_run_reg) begin
                lock <= 1'b1; lock_seen <= 1'b1;
                if (recal) lol <= 1'b0;          // a recalibration has locked again
            end
        end

    // LOCK WINDOW
    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) begin wide <= 1'b0; wide_cnt <= '0; end
        else begin
            if (spr_locked)            wide_cnt <= 9'(WIDE_HOLD);
            else if (wide_cnt != '0)   wide_cnt <= wide_cnt - 1'b1;
            wide <= spr_locked || (wide_cnt != '0);
        end
endmodule
