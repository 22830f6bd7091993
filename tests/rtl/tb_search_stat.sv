// Search over seeded random targets: code error and search time.
`timescale 1ns/1fs
module tb_search_stat;
    parameter int N_CASES = 200;
    parameter int FIRST   = 0;      // a shard: the draws of the cases before it are skipped
    parameter int SEED    = 20240611;
    parameter real B_MIN  = 1.19;   // the race's lateness without the wait (see pll_beh)
    parameter      LABEL  = "ff";
    localparam int MAX_CYC = 4000;

    logic rst_n;
    logic [3:0] reg_addr = 4'd0; logic [15:0] reg_wdata = 16'd0; logic reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic ref_clk, fb_clk, early, inwin;
    logic [5:0] bank; logic [3:0] p, tail; logic amp_high;
    logic div_rst, cp_en, preset, osc_en, lock, lol, flock, cal_fail, wide;

    pll_beh m (.bank, .p, .tail, .div_rst, .cp_en, .preset, .osc_en, .wide, .ref_clk, .fb_clk, .early, .inwin,
               .amp_high);
    nagare_ctrl dut (.*);

    integer failures = 0, cases = 0, n, i, seed, worst = 0, r;
    real cs, err, emin = 0.0, emax = 0.0, sum = 0.0;

    initial begin
        seed = SEED;
        #(0.1);
        for (i = 0; i < FIRST + N_CASES; i++) begin
            r = $random(seed); cs = 1.5 + 60.0 * ((r & 32'h7fffffff) % 100000) / 100000.0;
            r = $random(seed); m.vco_ph = 0.25 * ((r & 32'h7fffffff) % 1000) / 1000.0;
            if (i < FIRST) continue;
            m.c_star = cs; m.b_min = B_MIN;
            rst_n = 1'b0;
            repeat (4) @(posedge ref_clk);
            #(1.0) rst_n = 1'b1;
            n = 0;
            while (!flock && !cal_fail && n < MAX_CYC) begin @(posedge ref_clk); n = n + 1; end
            cases = cases + 1;
            err = bank - cs;
            if (flock !== 1'b1 || cal_fail !== 1'b0 || err > 1.0 || err < -1.0) begin
                failures = failures + 1;
                $display("FAIL stat %0d: c_star %.3f -> flock %b cal_fail %b code %0d (error %+.2f)",
                         i, cs, flock, cal_fail, bank, err);
            end else begin
                if (err < emin) emin = err;
                if (err > emax) emax = err;
                sum = sum + n;
                if (n > worst) worst = n;
            end
        end
        $display("case stat %s: %0d targets, code error %+.2f to %+.2f, search mean %.0f worst %0d cycles (%.2f, %.2f us)",
                 LABEL, cases, emin, emax, sum / (cases - failures), worst,
                 sum / (cases - failures) * m.t_ref / 1000.0, worst * m.t_ref / 1000.0);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        if (failures == 0) $display("PASS"); else $display("FAIL");
        $finish;
    end
endmodule
