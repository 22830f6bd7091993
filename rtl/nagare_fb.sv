// Feedback-clock domain: edge count, spread profile, MASH and the divider's modulus.
`timescale 1ns/1ps
module nagare_fb #(
    parameter int GW = 8                     // Gray count width
) (
    input  logic          fb_clk,
    input  logic          rst_n,             // raw, asynchronous
    input  logic          div_rst,           // from a ref_clk flop
    input  logic          go,                // phase step: offset the fraction
    input  logic [15:0]   frac,              // phase step fraction, stable while go
    input  logic          ret_tog,           // one cycle of 31 or 29 a toggle
    input  logic          ret_dir,           // 1 for 31, 0 for 29
    input  logic [7:0]    race_last,         // 0, or the race's W - 1
    input  logic [3:0]    p_race,            // modulus - 16 of the race's last cycle
    input  logic          spr_en,            // spread requested
    input  logic          spr_gate,          // loop running (cp_en)
    input  logic [21:0]   spr_top,           // depth, 8 fraction bits
    input  logic [21:0]   spr_top_m2,        // depth less two steps
    input  logic [11:0]   spr_step,          // step a feedback cycle, 8 fraction bits
    output logic          spr_run,
    output logic [3:0]    p,
    output logic [GW-1:0] gray
);
    logic rst_fb_n, clr_n, go_s, mod_run, last, ret_s, ret_d, ret;
    logic spr_en_s, gate_s, spr_mod, down, hi, lo;
    logic [21:0] u;
    logic [15:0] f_mod;
    logic [GW-1:0] bin, bin_nx;
    logic [7:0] run_cnt, run_nx;
    logic [1:0] m;

    nagare_rst_sync u_rst (.clk(fb_clk), .arst_n(rst_n), .rst_n(rst_fb_n));
    assign clr_n = rst_fb_n & ~div_rst;

    // EDGE COUNT
    // Never cleared by a restart, because the ref domain only takes differences.
    assign bin_nx = bin + 1'b1;
    always_ff @(posedge fb_clk or negedge rst_fb_n)
        if (!rst_fb_n) begin bin <= '0; gray <= '0; end
        else           begin bin <= bin_nx; gray <= bin_nx ^ (bin_nx >> 1); end

    // CROSSINGS FROM REF
    nagare_sync2 u_go   (.clk(fb_clk), .clr_n(clr_n),    .d(go),       .q(go_s));
    nagare_sync2 u_ret  (.clk(fb_clk), .clr_n(rst_fb_n), .d(ret_tog),  .q(ret_s));
    nagare_sync2 u_spr  (.clk(fb_clk), .clr_n(rst_fb_n), .d(spr_en),   .q(spr_en_s));
    nagare_sync2 u_gate (.clk(fb_clk), .clr_n(clr_n),    .d(spr_gate), .q(gate_s));
    always_ff @(posedge fb_clk or negedge rst_fb_n)
        if (!rst_fb_n) ret_d <= 1'b0;
        else           ret_d <= ret_s;
    assign ret = ret_s ^ ret_d;

    // RACE CYCLE COUNT
    assign run_nx = (run_cnt == 8'hff) ? run_cnt : run_cnt + 1'b1;
    assign last   = (race_last != '0) && (run_nx == race_last);
    always_ff @(posedge fb_clk or negedge clr_n)
        if (!clr_n) run_cnt <= '0;
        else        run_cnt <= run_nx;

    // SPREAD PROFILE
    // u saturates at 0 and at the top instead of wrapping, and it is not cleared by div_rst,
    // so standby and a relock keep its position. Clearing spr_en turns it down to 0 first.
    // hi and lo say whether u is within one step of the top or of 0. They are set a cycle ahead
    // from the current u, so no compare follows the adder in one fb cycle.
    always_ff @(posedge fb_clk or negedge rst_fb_n)
        if (!rst_fb_n) begin
            u <= '0; down <= 1'b0; spr_run <= 1'b0; hi <= 1'b0; lo <= 1'b1;
        end else if (gate_s) begin
            if (!spr_run) begin
                spr_run <= spr_en_s; down <= 1'b0; hi <= 1'b0; lo <= 1'b1;
            end else if (down || !spr_en_s) begin
                down <= 1'b1; hi <= 1'b0;
                if (lo) begin
                    u <= '0; down <= 1'b0; spr_run <= spr_en_s; lo <= 1'b1;
                end else begin
                    u  <= u - {10'd0, spr_step};
                    lo <= (u <= {9'd0, spr_step, 1'b0});
                end
            end else if (hi) begin
                u <= spr_top; down <= 1'b1; hi <= 1'b0; lo <= 1'b0;
            end else begin
                u  <= u + {10'd0, spr_step};
                hi <= (u >= spr_top_m2);
                lo <= (u == '0);
            end
        end

    // MODULATOR
    // The fraction is a flop, so the profile and the sync flops stay off the MASH's path. It
    // holds frac whenever the profile is not stepping, and the profile's modulation starts one
    // cycle after its fraction is loaded.
    always_ff @(posedge fb_clk or negedge rst_fb_n)
        if (!rst_fb_n) f_mod <= '0;
        else           f_mod <= (spr_run & gate_s) ? ~{2'b00, u[21:8]} : frac;   // F = 65535 - u

    always_ff @(posedge fb_clk or negedge clr_n)
        if (!clr_n) spr_mod <= 1'b0;
        else        spr_mod <= spr_run & gate_s;

    assign mod_run = go_s | spr_mod;
    nagare_mash u_mash (.clk(fb_clk), .clr_n(clr_n), .run(mod_run), .f(f_mod), .m(m));

    always_ff @(posedge fb_clk or negedge clr_n)
        if (!clr_n) p <= 4'd14;
        else        p <= mod_run ? 4'd12 + {2'b00, m}
                         : last  ? p_race
                         : ret   ? (ret_dir ? 4'd15 : 4'd13)
                         : 4'd14;
endmodule
