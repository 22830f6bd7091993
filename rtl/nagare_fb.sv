// nagare_fb: the feedback-clock domain (fb_clk, the divider's output, up to 200 MHz).
//
//   * Gray count of feedback edges, registered, read by the ref domain through two flops: each
//     sample is a valid count, since one bit changes per fb edge (bus skew < 5 ns, later work
//     for the flow's constraints).
//   * The p[3:0] register (divider modulus - 16), loaded on the fb edge, so the modulus changes
//     right after a feedback edge; 14 (N = 30) whenever the modulator is idle.
//   * MASH 1-1 on the fraction frac: N = 29 + frac/2^16, p = 13 + y.
//   * Phase step, coarse: while go (two-flop synchronised here) is high the MASH runs on frac;
//     when it falls the modulator is idle and cleared again (p = 14).
//   * Phase step, fine: each toggle of ret_tog (two flops and an edge detector) gives exactly
//     one divide cycle of 31 (p = 15, ret_dir high: the feedback edge one oscillator period
//     later) or of 29 (p = 13, ret_dir low: one period earlier). ret_dir changes with the
//     toggle and is read two fb edges later.
//   * Race compensation: during a frequency race, divide cycle W (the last one raced) takes
//     p_race (N = 30 - B_CYC): the W-th feedback edge comes B_CYC oscillator periods early,
//     which takes the restart latency b out of the race to within one oscillator period.
//     race_last is changed only while div_rst holds this domain in clear.
//
// Resets: rst_n asserts asynchronously and releases on fb_clk (two flops). div_rst clears the
// modulator, the engine and p asynchronously; it is raised and released while fb_clk is stopped
// (the divider is held by the same signal), so its release meets recovery by construction.
`timescale 1ns/1ps
module nagare_fb #(
    parameter int GW = 8                     // Gray count width: 256 > fb edges in any window
) (
    input  logic          fb_clk,
    input  logic          rst_n,             // raw, asynchronous
    input  logic          div_rst,           // from a ref_clk flop
    input  logic          go,                // ref domain: offset the fraction
    input  logic [15:0]   frac,              // ref domain: F, stable while go is high
    input  logic          ret_tog,           // ref domain: toggle for one cycle of 31 or 29
    input  logic          ret_dir,           // ref domain: 1 for 31 (retard), 0 for 29
    input  logic [7:0]    race_last,         // ref domain: 0, or the race's W - 1
    input  logic [3:0]    p_race,            // modulus - 16 of the race's last cycle W
    output logic [3:0]    p,
    output logic [GW-1:0] gray
);
    logic rst_fb_n, clr_n, go_s, step, last, ret_s, ret_d, ret;
    logic [GW-1:0] bin, bin_nx;
    logic [7:0] run_cnt, run_nx;
    logic [1:0] m;

    nagare_rst_sync u_rst (.clk(fb_clk), .arst_n(rst_n), .rst_n(rst_fb_n));
    assign clr_n = rst_fb_n & ~div_rst;

    // feedback-edge count, never cleared by a restart: the ref domain takes differences
    assign bin_nx = bin + 1'b1;
    always_ff @(posedge fb_clk or negedge rst_fb_n)
        if (!rst_fb_n) begin bin <= '0; gray <= '0; end
        else           begin bin <= bin_nx; gray <= bin_nx ^ (bin_nx >> 1); end

    nagare_sync2 u_go (.clk(fb_clk), .clr_n(clr_n), .d(go), .q(go_s));
    nagare_sync2 u_ret (.clk(fb_clk), .clr_n(rst_fb_n), .d(ret_tog), .q(ret_s));
    always_ff @(posedge fb_clk or negedge rst_fb_n)
        if (!rst_fb_n) ret_d <= 1'b0;
        else           ret_d <= ret_s;
    assign ret = ret_s ^ ret_d;                           // one fb cycle per toggle

    // divide cycles since the restart; the edge that ends cycle n sets p for cycle n + 1
    assign run_nx = (run_cnt == 8'hff) ? run_cnt : run_cnt + 1'b1;
    assign step   = go_s;
    assign last   = (race_last != '0) && (run_nx == race_last);
    always_ff @(posedge fb_clk or negedge clr_n)
        if (!clr_n) run_cnt <= '0;
        else        run_cnt <= run_nx;

    nagare_mash u_mash (.clk(fb_clk), .clr_n(clr_n), .run(step), .f(frac), .m(m));

    always_ff @(posedge fb_clk or negedge clr_n)
        if (!clr_n) p <= 4'd14;                            // N = 30
        else        p <= step ? 4'd12 + {2'b00, m}          // 28..31 while offset
                         : last ? p_race                // the race's last cycle
                         : ret  ? (ret_dir ? 4'd15 : 4'd13) // one cycle of 31 or 29
                         : 4'd14;                       // N = 30
endmodule
