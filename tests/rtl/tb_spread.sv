// Spread profile through the MASH and the divider model: depth, period, mean modulus, return.
`timescale 1ns/1fs
module tb_spread;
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

    integer failures = 0, cases = 0;

    task automatic verdict(input string name, input bit ok, input string detail);
        cases = cases + 1;
        if (ok) $display("case spread %s: %s ok", name, detail);
        else begin
            failures = failures + 1;
            $display("FAIL spread %s: %s", name, detail);
        end
    endtask

    task automatic wr(input logic [3:0] a, input logic [15:0] d);
        @(negedge ref_clk); reg_addr = a; reg_wdata = d; reg_we = 1'b1;
        @(negedge ref_clk); reg_we = 1'b0; reg_addr = 4'd0;
    endtask

    task automatic cold_lock();
        integer n;
        m.c_star = 30.6; m.b_min = 1.19; m.vco_ph = 0.05; m.range_lo = 0.08; m.range_hi = 0.03;
        m.ki = 0.01; m.integ = 0.0;             // a type II pump, so the ramp is followed
        rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        #(1.0) rst_n = 1'b1;
        n = 0;
        while (lock !== 1'b1 && cal_fail !== 1'b1 && n < MAX_CYC) begin @(posedge ref_clk); n = n + 1; end
    endtask

    // FEEDBACK-CYCLE MONITOR
    // u, F and the modulus of every feedback cycle; a period runs from one arrival at the top
    // to the next.
    bit     mon = 0;
    integer top, stp;
    integer u_now, u_prev, u_min, u_max, jumps, f_bad, tops, cyc, sum_n, cyc_p, sum_n_p;
    real    t_top, period_ns, sum_f, sum_f_p;
    always @(posedge fb_clk) if (mon) begin
        u_now = dut.u_fb.u;
        if (u_now > u_max) u_max = u_now;
        if (u_now < u_min) u_min = u_now;
        if (u_now - u_prev > stp || u_prev - u_now > stp) jumps = jumps + 1;
        if (dut.u_fb.mod_run && !dut.u_fb.go_s &&
            (dut.u_fb.f_mod < 16'd55706 || dut.u_fb.f_mod > 16'd65535)) f_bad = f_bad + 1;
        cyc = cyc + 1; sum_n = sum_n + m.nmod; sum_f = sum_f + 65535 - (u_now >> 8);
        if (u_now == top && u_prev != top) begin
            if (tops > 0) begin
                period_ns = $realtime - t_top; cyc_p = cyc; sum_n_p = sum_n; sum_f_p = sum_f;
            end
            tops = tops + 1; t_top = $realtime; cyc = 0; sum_n = 0; sum_f = 0.0;
        end
        u_prev = u_now;
    end

    task automatic mon_start();
        u_prev = dut.u_fb.u; u_min = 1 << 30; u_max = -1; jumps = 0; f_bad = 0; tops = 0;
        cyc = 0; sum_n = 0; sum_f = 0.0; cyc_p = 0; period_ns = 0.0;
        top = dut.depth_reg << 8; stp = dut.step_reg;
        mon = 1;
    endtask

    // SPREAD ON, TWO PERIODS AND MORE
    task automatic case_periods(input string name, input integer depth, input integer step,
                                input real period_us, input integer n_ref);
        integer k, lost, narrow;
        real mean_n, mean_f, want_n;
        cold_lock();
        repeat (100) @(posedge ref_clk);
        wr(4'd4, depth[15:0]); wr(4'd5, step[15:0]);
        mon_start();
        wr(4'd1, 16'd1);
        lost = 0; narrow = 0;
        for (k = 0; k < n_ref; k++) begin
            @(posedge ref_clk);
            if (lock !== 1'b1 || lol !== 1'b0) lost = lost + 1;
            if (k > 0 && wide !== 1'b1) narrow = narrow + 1;   // wide is a flop: one edge after the write
        end
        mean_n = (cyc_p > 0) ? 1.0 * sum_n_p / cyc_p : 0.0;
        mean_f = (cyc_p > 0) ? sum_f_p / cyc_p : 0.0;
        want_n = 29.0 + (65535.0 - depth / 2.0) / 65536.0;
        verdict(name, tops >= 2 && u_min == 0 && u_max == top && jumps == 0 && f_bad == 0 &&
                lost == 0 && narrow == 0 && period_ns > 970.0 * period_us && period_ns < 1030.0 * period_us &&
                mean_n - (29.0 + mean_f / 65536.0) < 0.001 && (29.0 + mean_f / 65536.0) - mean_n < 0.001 &&
                mean_n - want_n < 0.002 && want_n - mean_n < 0.002,
                $sformatf("u %0d..%0d (top %0d), %0d wraps, %0d F out of range, period %.3f us (%0d cycles), mean N %.5f (from F %.5f, triangle %.5f), %0d cycles unlocked, %0d narrow",
                          u_min >> 8, u_max >> 8, depth, jumps, f_bad, period_ns / 1000.0, cyc_p, mean_n,
                          29.0 + mean_f / 65536.0, want_n, lost, narrow));
        mon = 0;
    endtask

    // SPREAD CLEARED ON THE WAY UP
    task automatic case_clear();
        integer k, n_idle, n_wide, lost, p_bad;
        cold_lock();
        repeat (100) @(posedge ref_clk);
        mon_start();
        wr(4'd1, 16'd1);
        repeat (1000) @(posedge ref_clk);
        wr(4'd1, 16'd0);
        n_idle = -1; n_wide = -1; lost = 0; p_bad = 0;
        for (k = 0; k < 3000 && n_wide < 0; k++) begin
            @(posedge ref_clk);
            if (lock !== 1'b1 || lol !== 1'b0) lost = lost + 1;
            if (n_idle < 0 && dut.u_fb.spr_run === 1'b0) n_idle = k;
            if (n_idle >= 0 && (p !== 4'd14 || dut.u_fb.u != 0)) p_bad = p_bad + 1;
            if (n_wide < 0 && wide === 1'b0) n_wide = k;
        end
        repeat (300) @(posedge ref_clk);
        if (lock !== 1'b1 || lol !== 1'b0) lost = lost + 1;
        verdict("cleared_rising", n_idle > 0 && jumps == 0 && u_min == 0 && p_bad == 0 &&
                n_wide >= n_idle + dut.WIDE_HOLD && lost == 0,
                $sformatf("cleared at offset %0d: back to 0 and idle %0d cycles later, %0d wraps, N = 30 after it (%0d misses), wide falls %0d cycles after idle, %0d cycles unlocked",
                          u_max >> 8, n_idle, jumps, p_bad, n_wide - n_idle, lost));
        mon = 0;
    endtask

    initial begin
        #(0.1);
        case_periods("full_depth", 9829, 1073, 31.25, 11000);
        case_periods("shallow_fast", 4000, 2047, 6.67, 3000);
        case_clear();
        verdict("bank_wait", m.bank_wait_bad == 0 && m.releases > 0,
                $sformatf("%0d divider releases, least %.1f ns after a code change", m.releases, m.bank_wait_min));
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        if (failures == 0) $display("PASS"); else $display("FAIL");
        $finish;
    end
endmodule
