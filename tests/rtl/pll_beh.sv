// pll_beh: behavioural analog around nagare_ctrl, for the logic benches only (never a figure of
// the circuits). Reference clock on an exact grid; LC oscillator whose frequency falls linearly
// with the bank code, f = f0 + kc (c_star - code) GHz, so c_star is the (real) code that gives
// 4.5 GHz; divider counting 16 + p oscillator periods, p taken two periods into each cycle,
// restarted by div_rst with restart latency b = b_min + the wait for the next oscillator edge;
// tristate pfd (UP/DN as a saturating state) with early = DN sampled on the ref edge and inwin
// = feedback within +-0.15 ns of the reference; with cp_en a proportional pump that moves the
// oscillator by kp x (phase error / T_ref) in relative frequency.
`timescale 1ns/1fs
module pll_beh (
    input  logic [5:0] bank,
    input  logic [3:0] p,
    input  logic       div_rst,
    input  logic       cp_en,
    input  logic       preset,
    input  logic       osc_en,
    output logic       ref_clk,
    output logic       fb_clk,
    output logic       early,
    output logic       inwin
);
    // configuration, set by the bench before each case
    real t_ref     = 1000.0 / 150.0;  // ns
    real f0        = 4.5;             // GHz at c_star
    real kc        = 0.011;           // GHz per code
    real c_star    = 32.0;
    real b_min     = 1.19;            // ns, the race's lateness with no wait for an oscillator
                                      // edge: logic clock-to-output + divider restart latency
                                      // + pfd early offset, least measured 1.19 (ff), 1.69 tt,
                                      // 1.91 ss (nagare_ctrl, beside B_CYC)
    real t_out     = 0.1;             // ns, divider output delay (part of b_min)
    real t_startup = 150.0;           // ns from osc_en to the first oscillator edge
    real vco_ph    = 0.0;             // ns, extra delay of the first oscillator edge
    real ref_ph    = 1.0;             // ns, time of ref edge 0
    real kp        = 0.2;             // pump: relative frequency per (phase error / T_ref)
    bit  dead      = 0;               // divider never gives an edge
    real f_stuck   = 0.0;             // GHz: if not 0, the pump has no effect and vctrl sits at
                                      // a rail, f = f(code) + f_stuck (a loop that cannot lock)

    // observations for the benches
    real    last_lag = 0.0;           // fb edge minus nearest ref edge, ns (last fb edge)
    real    t_fb_last = -1.0e9;
    integer nfb = 0;

    // ---------------- reference ------------------------------------------------------------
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

    // ---------------- oscillator and divider ----------------------------------------------
    function automatic real f_now();               // GHz
        if (cp_en && !preset && f_stuck == 0.0) f_now = 30.0 / t_ref * (1.0 + kp * last_lag / t_ref);
        else if (cp_en && !preset)              f_now = f0 + kc * (c_star - bank) + f_stuck;
        else                                    f_now = f0 + kc * (c_star - bank);
    endfunction

    logic   rst_d = 1'b1;                          // div_rst as the divider sees it
    always @(div_rst) rst_d <= #(b_min - t_out + 1.0 / f0) div_rst;   // fb edge 1 = ref edge 1 + b_min + wait

    integer cnt = 0, nmod = 30;
    initial begin
        fb_clk = 1'b0;
        forever begin
            wait (osc_en === 1'b1);
            #(t_startup + vco_ph);
            while (osc_en === 1'b1) begin
                #(1.0 / f_now());
                if (rst_d !== 1'b0 || dead) begin
                    cnt = 0; fb_clk <= #(t_out) 1'b0;
                end else begin
                    cnt = cnt + 1;
                    if (cnt == 2) nmod = 16 + p;
                    if (cnt == nmod / 2) fb_clk <= #(t_out) 1'b0;
                    if (cnt >= nmod) begin fb_clk <= #(t_out) 1'b1; cnt = 0; end
                end
            end
        end
    end

    // ---------------- pfd -------------------------------------------------------------------
    integer d = 0;                                 // -1 UP, 0 idle, +1 DN
    real    t_refk;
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
        nfb = nfb + 1;
    end
    always @(posedge ref_clk) begin
        t_refk = $realtime;
        #(0.3);
        inwin = (t_fb_last >= t_refk - 0.15) && (t_fb_last <= t_refk + 0.15);
    end
endmodule
