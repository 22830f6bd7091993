// Cold start through search, phase step, pump and lock, from several starting phases.
`timescale 1ns/1fs
module tb_phase;
    parameter logic [15:0] F_PH = 16'd34734;
    parameter              LABEL = "F34734";
    localparam int MAX_CYC  = 4000;             // bound to cp_en, ref cycles
    localparam int LOCK_MAX = 200;              // bound from cp_en to lock, ref cycles
    localparam int FAIL_MAX = 700;              // bound from cp_en to cal_fail, stuck pump

    logic rst_n;                                // x until the first case drives it low
    logic [3:0] reg_addr = 4'd0; logic [15:0] reg_wdata = 16'd0; logic reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic ref_clk, fb_clk, early, inwin;
    logic [5:0] bank; logic [3:0] p, tail; logic amp_high;
    logic div_rst, cp_en, preset, osc_en, lock, lol, flock, cal_fail, wide;

    pll_beh m (.bank, .p, .tail, .div_rst, .cp_en, .preset, .osc_en, .wide, .ref_clk, .fb_clk, .early, .inwin,
               .amp_high);
    nagare_ctrl #(.F_PH(F_PH)) dut (
        .ref_clk, .fb_clk, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .early, .inwin, .amp_high,
        .bank, .p, .tail, .div_rst, .cp_en, .preset, .osc_en, .lock, .lol, .flock, .cal_fail, .wide);

    integer failures = 0, cases = 0;
    real worst_lock_us = 0.0, worst_lag = -1.0;

    task automatic run_case(input string name, input real cs, input real b, input real vph,
                            input real rph, input real fstuck);
        integer n, n_fl, n_cp, n_lk, bad;
        real err, tv, drift, lag, lo, hi;
        rst_n = 1'b0;
        m.c_star = cs; m.b_min = b; m.vco_ph = vph; m.ref_ph = rph; m.f_stuck = fstuck;
        repeat (4) @(posedge ref_clk);
        #(1.0) rst_n = 1'b1;
        n = 0; bad = 0; n_fl = -1;
        while (cp_en !== 1'b1 && cal_fail !== 1'b1 && n < MAX_CYC) begin
            @(posedge ref_clk); n = n + 1;
            if (flock === 1'b1 && n_fl < 0) n_fl = n;
            if (cp_en !== 1'b1 && (cp_en !== 1'b0 || preset !== 1'b1 || p < 4'(14 - dut.B_CYC))) bad = bad + 1;
        end
        n_cp = n;
        lag = m.last_lag;                          // last fb edge before the pump acts
        cases = cases + 1;
        err = bank - cs;
        tv = 1.0 / (m.f0 + m.kc * (cs - bank));    // oscillator period at the baseline code
        drift = 30.0 * tv - m.t_ref;               // ns a cycle, feedback later when > 0
        if (drift < 0.0) drift = -drift;
        lo = -0.001;
        hi = tv + (dut.RT_WAIT + 2) * drift + 0.001;
        if (fstuck != 0.0) begin                   // a loop that cannot lock
            n = 0;
            while (cal_fail !== 1'b1 && n < FAIL_MAX) begin @(posedge ref_clk); n = n + 1; end
            repeat (2) @(posedge ref_clk);
            if (cal_fail === 1'b1 && lock === 1'b0 && preset === 1'b1 && cp_en === 1'b0 && bad == 0)
                $display("case %s %s: stuck pump -> cal_fail %0d cycles after cp_en, preset held ok",
                         LABEL, name, n);
            else begin
                failures = failures + 1;
                $display("FAIL %s %s: stuck pump: cal_fail %b lock %b preset %b cp_en %b after %0d cycles, bad %0d",
                         LABEL, name, cal_fail, lock, preset, cp_en, n, bad);
            end
        end else begin
            n = 0;
            while (lock !== 1'b1 && cal_fail !== 1'b1 && n < LOCK_MAX) begin @(posedge ref_clk); n = n + 1; end
            n_lk = n_cp + n;
            if (flock === 1'b1 && cp_en === 1'b1 && lock === 1'b1 && cal_fail === 1'b0 && bad == 0
                && err <= 1.0 && err >= -1.0 && lag >= lo && lag <= hi) begin
                $display("case %s %s: code %0d (c_star %.2f), step ends %.3f ns late (limit %.3f), flock %.2f us, cp_en %.2f us, lock %.2f us ok",
                         LABEL, name, bank, cs, lag, hi, n_fl * m.t_ref / 1000.0, n_cp * m.t_ref / 1000.0,
                         n_lk * m.t_ref / 1000.0);
                if (n_lk * m.t_ref / 1000.0 > worst_lock_us) worst_lock_us = n_lk * m.t_ref / 1000.0;
                if (lag > worst_lag) worst_lag = lag;
            end else begin
                failures = failures + 1;
                $display("FAIL %s %s: code %0d (c_star %.2f) flock %b cp_en %b lock %b cal_fail %b bad %0d, step ends %.3f ns (limits %.3f..%.3f)",
                         LABEL, name, bank, cs, flock, cp_en, lock, cal_fail, bad, lag, lo, hi);
            end
        end
    endtask

    initial begin
        #(0.1);
        // b_min: the race's lateness, 1.19 (ff) to 1.91 ns (ss) measured
        //        name           c_star  b_min  vco_ph ref_ph f_stuck
        run_case("c40.3_a",      40.3,   1.19,  0.00,  1.0,   0.0);
        run_case("c40.3_b",      40.3,   1.19,  0.07,  1.0,   0.0);
        run_case("c40.3_c",      40.3,   1.69,  0.15,  2.5,   0.0);
        run_case("c17.6_a",      17.6,   1.19,  0.03,  4.0,   0.0);
        run_case("c17.6_late",   17.6,   1.91,  0.11,  1.3,   0.0);
        run_case("c55.2_a",      55.2,   1.69,  0.19,  5.5,   0.0);
        run_case("c55.2_late",   55.2,   1.91,  0.05,  3.3,   0.0);
        run_case("c31.9_a",      31.9,   1.19,  0.20,  0.2,   0.0);
        run_case("c8.45_a",       8.45,  1.69,  0.13,  6.0,   0.0);
        run_case("c62.5_end",    62.5,   1.19,  0.09,  2.2,   0.0);
        run_case("stuck_pump",   36.4,   1.19,  0.04,  1.7,  -0.03);
        $display("phase_worst_late_ns = %.3f", worst_lag);
        $display("cold_lock_worst_us = %.2f", worst_lock_us);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        if (failures == 0) $display("PASS"); else $display("FAIL");
        $finish;
    end
endmodule
