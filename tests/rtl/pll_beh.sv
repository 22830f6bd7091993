// Behavioural analog around nagare_ctrl for the logic benches, never a figure of the circuits.
`timescale 1ns/1fs
module pll_beh (
    input  logic [5:0] bank,
    input  logic [3:0] p,
    input  logic [3:0] tail,
    input  logic       div_rst,
    input  logic       cp_en,
    input  logic       preset,
    input  logic       osc_en,
    input  logic       wide,
    output logic       ref_clk,
    output logic       fb_clk,
    output logic       early,
    output logic       inwin,
    output logic       amp_high
);
    // SETTINGS, SET BY THE BENCH BEFORE EACH CASE
    real t_ref     = 1000.0 / 150.0;  // ns
    real f0        = 4.5;             // GHz at c_star
    real kc        = 0.011;           // GHz per code
    real c_star    = 32.0;            // the real code that gives 4.5 GHz
    // The race's lateness with no wait for an oscillator edge: logic clock-to-output, divider
    // restart latency and the pfd's early offset, least measured 1.19 ns (ff), 1.69 tt, 1.91 ss.
    real b_min     = 1.19;
    real t_out     = 0.1;             // divider output delay, part of b_min
    real t_startup = 150.0;           // osc_en to the first oscillator edge
    real vco_ph    = 0.0;             // extra delay of the first oscillator edge
    real ref_ph    = 1.0;             // time of ref edge 0
    real kp        = 0.2;             // pump, relative frequency per (phase error / T_ref)
    real ki        = 0.0;             // pump integral a feedback edge, 0 for a proportional pump
    real range_lo  = 1.0;             // fine range below and above the code's frequency, GHz
    real range_hi  = 1.0;
    bit  dead      = 0;               // divider never gives an edge
    real f_stuck   = 0.0;             // if not 0, the pump has no effect and vctrl sits at a rail
    integer inwin_force = -1;         // -1 from the phase, else inwin held at 0 or 1
    // The detector reads high from tail code amp_target on at code 63, and from
    // amp_per_code fewer codes a bank code below 63, since the swing grows as the bank empties.
    integer amp_target  = 8;
    real    amp_per_code = 0.0;
    integer amp_stuck   = -1;         // -1 from the code, else amp_high held at 0 or 1
    real    t_det       = 90.0;       // tail step to the held node's new level, ns
    real    kt          = 0.0;        // GHz per tail code, from the tail's pull on the tank

    // OBSERVATIONS
    real    last_lag = 0.0;           // last fb edge minus the nearest ref edge
    real    t_fb_last = -1.0e9;
    integer nfb = 0;
    real    integ = 0.0;
    real    f_hold = 4.5;             // vctrl held on the filter
    real    f_last = 4.5;
    integer bank_wait_bad = 0;        // divider released under 15 ns after a code change
    real    bank_wait_min = 1.0e9;
    integer releases = 0;
    integer tail_steps = 0;           // every change of the tail code
    integer tail_steps_pump = 0;      // those while the pump is on

    // REFERENCE
    integer k_ref = 0;
    initial begin
        ref_clk = 1'b0;
        forever begin
            #(ref_ph + k_ref * t_ref - $realtime) ref_clk = 1'b1;
            #(t_ref / 2.0) ref_clk = 1'b0;
            k_ref = k_ref + 1;
        end
    end

    function automatic real nearest_ref(input real t);
        nearest_ref = ref_ph + $floor((t - ref_ph) / t_ref + 0.5) * t_ref;
    endfunction

    // OSCILLATOR AND DIVIDER
    // With preset low and the pump off, vctrl holds its last value: f_hold.
    function automatic real f_code();
        f_code = f0 + kc * (c_star - bank) + kt * (tail - 8.0);
    endfunction

    function automatic real f_now();
        real f;
        if (cp_en && !preset && f_stuck == 0.0) begin
            f = 30.0 / t_ref * (1.0 + kp * last_lag / t_ref + integ);
            if (f < f_code() - range_lo) f = f_code() - range_lo;
            if (f > f_code() + range_hi) f = f_code() + range_hi;
            f_hold = f;
        end else if (cp_en && !preset) f = f_code() + f_stuck;
        else if (!preset)              f = f_hold;
        else                           f = f_code();
        f_now = f;
    endfunction

    logic   rst_d = 1'b1;
    always @(div_rst) rst_d <= #(b_min - t_out + 1.0 / f0) div_rst;

    integer cnt = 0, nmod = 30;
    bit     osc_up = 0;
    initial begin
        fb_clk = 1'b0;
        forever begin
            wait (osc_en === 1'b1);
            #(t_startup + vco_ph);
            osc_up = 1;
            while (osc_en === 1'b1) begin
                f_last = f_now();
                #(1.0 / f_last);
                if (rst_d !== 1'b0 || dead) begin
                    cnt = 0; fb_clk <= #(t_out) 1'b0;
                end else begin
                    cnt = cnt + 1;
                    if (cnt == 2) nmod = 16 + p;
                    if (cnt == nmod / 2) fb_clk <= #(t_out) 1'b0;
                    if (cnt >= nmod) begin fb_clk <= #(t_out) 1'b1; cnt = 0; end
                end
            end
            osc_up = 0;
        end
    end

    // AMPLITUDE DETECTOR
    // The held node follows the tail t_det late; the comparator latches on the ref edge.
    logic [3:0] tail_held = 4'd8;
    integer     target_now;
    initial amp_high = 1'b0;
    always @(tail) begin
        tail_held <= #(t_det) tail;
        tail_steps = tail_steps + 1;
        if (cp_en === 1'b1) tail_steps_pump = tail_steps_pump + 1;
    end
    always @(posedge ref_clk) begin
        target_now = amp_target - $rtoi(amp_per_code * (63 - bank));
        if (amp_stuck >= 0) amp_high <= #(0.3) (amp_stuck == 1);
        else amp_high <= #(0.3) osc_up && (int'(tail_held) >= target_now);
    end

    // BANK SETTLING CHECK
    real t_bank = -1.0e9;
    always @(bank or tail) t_bank = $realtime;
    always @(negedge div_rst)
        if ($realtime > 1.0) begin
            releases = releases + 1;
            if ($realtime - t_bank < bank_wait_min) bank_wait_min = $realtime - t_bank;
            if ($realtime - t_bank < 15.0) bank_wait_bad = bank_wait_bad + 1;
        end

    // PFD
    integer d = 0;                                 // -1 UP, 0 idle, +1 DN
    real    t_refk, win;
    initial early = 1'b0;
    initial inwin = 1'b0;
    always @(posedge ref_clk) begin
        early <= #(0.08) (d == 1);
        d = (d == 1) ? 0 : -1;
    end
    always @(posedge fb_clk) begin
        d = (d == -1) ? 0 : 1;
        t_fb_last = $realtime;
        last_lag  = $realtime - nearest_ref($realtime);
        if (cp_en && !preset) integ = integ + ki * last_lag / t_ref;
        nfb = nfb + 1;
    end
    always @(posedge ref_clk) begin
        t_refk = $realtime;
        win = wide ? 0.6 : 0.15;
        #(win + 0.15);
        if (inwin_force >= 0) inwin = (inwin_force == 1);
        else inwin = (t_fb_last >= t_refk - win) && (t_fb_last <= t_refk + win);
    end
endmodule
