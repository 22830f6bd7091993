// Search of the bank around pll_beh: code, failures, races read right, and the end codes.
`timescale 1ns/1fs
module tb_search;
    // the logic's own parameter defaults; B_MIN: the race's lateness b = B_MIN + the wait for an
    // oscillator edge (0 to 0.22 ns): 1.19 the least measured (ff), 1.91 the most (ss)
    parameter real B_MIN = 1.19;
    parameter      LABEL = "ff";
    localparam int MAX_CYC = 4000;              // bound of one case, ref cycles

    logic rst_n;                                // x until the first case drives it low
    logic [3:0] reg_addr = 4'd0; logic [15:0] reg_wdata = 16'd0; logic reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic ref_clk, fb_clk, early, inwin;
    logic [5:0] bank; logic [3:0] p, tail; logic amp_high;
    logic div_rst, cp_en, preset, osc_en, lock, lol, flock, cal_fail, wide;

    pll_beh m (.bank, .p, .tail, .div_rst, .cp_en, .preset, .osc_en, .wide, .ref_clk, .fb_clk, .early, .inwin,
               .amp_high);
    nagare_ctrl dut (
        .ref_clk, .fb_clk, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .early, .inwin, .amp_high,
        .bank, .p, .tail, .div_rst, .cp_en, .preset, .osc_en, .lock, .lol, .flock, .cal_fail, .wide);

    integer failures = 0, cases = 0, worst_cyc = 0;

    // Every race must read right when the code is clear of the target by more than the
    // residual bias can reach at that gain (half the gain) plus one code: the race itself, not
    // only the search's outcome, is checked (dut.state 3 is S_CRUN; decision at k = K + 1).
    real    cs_now = 0.0, dcode, g;
    integer wrong = 0;
    always @(posedge ref_clk)
        if (rst_n === 1'b1 && dut.state == 4'd3 && dut.cnt == dut.K + 1) begin
            dcode = cs_now - dut.code;
            g = 16.0 / (1 << dut.gi);
            if ((dcode > g / 2.0 + 1.0 && dut.fast !== 1'b1) || (dcode < -(g / 2.0 + 1.0) && dut.fast !== 1'b0)) begin
                wrong = wrong + 1;
                $display("  wrong race reading: code %0d gain %0.0f c_star %.2f fast %b", dut.code, g, cs_now, dut.fast);
            end
        end

    // EXPECTED OUTCOMES
    localparam int IN_BANK = 0, FAILS = 1, END_LOCK = 2, END_FAIL = 3, END_NOLOCK = 4;

    task automatic run_case(input string name, input real cs, input real kc, input bit dead,
                            input integer expect_kind);
        integer n, bad, n_cp, n_end;
        real err;
        string outcome;
        bit expect_fail;
        expect_fail = (expect_kind == FAILS);
        rst_n = 1'b0;
        m.c_star = cs; m.kc = kc; m.dead = dead; m.b_min = B_MIN; cs_now = cs; wrong = 0;
        // the plan's fine range, 80 MHz below and 30 MHz above, in the end cases; 2 MHz for a
        // loop whose phase step succeeds and whose pump cannot reach
        m.range_lo = (expect_kind == END_NOLOCK) ? 0.002 : (expect_kind >= END_LOCK) ? 0.08 : 1.0;
        m.range_hi = (expect_kind == END_NOLOCK) ? 0.002 : (expect_kind >= END_LOCK) ? 0.03 : 1.0;
        repeat (4) @(posedge ref_clk);
        #(1.0) rst_n = 1'b1;
        n = 0; bad = 0;
        while (!flock && !cal_fail && n < MAX_CYC) begin
            @(posedge ref_clk); n = n + 1;
            if (!flock && !cal_fail && (cp_en !== 1'b0 || preset !== 1'b1 || (p !== 4'd14 && p !== 4'(14 - dut.B_CYC)))) bad = bad + 1;
        end
        repeat (4) @(posedge ref_clk);
        cases = cases + 1;
        bad = bad + wrong;
        err = bank - cs;
        if (expect_kind >= END_LOCK) begin
            // R13: FLOCK on the end code, then lock, or cal_fail no sooner than NOLOCK after cp_en
            n_end = n; n_cp = -1;
            while (lock !== 1'b1 && cal_fail !== 1'b1 && n < n_end + 1500) begin
                @(posedge ref_clk); n = n + 1;
                if (cp_en === 1'b1 && n_cp < 0) n_cp = n;
            end
            repeat (4) @(posedge ref_clk);
            outcome = lock ? "lock" : n_cp > 0 ? "cal_fail, no lock after cp_en" : "cal_fail in the phase step";
            if (flock === 1'b1 && (bank === 6'd0 || bank === 6'd63) && bad == 0 &&
                ((expect_kind == END_LOCK && lock === 1'b1 && cal_fail === 1'b0) ||
                 (expect_kind >= END_FAIL && cal_fail === 1'b1 && lock === 1'b0 &&
                  preset === 1'b1 && cp_en === 1'b0) &&
                 (expect_kind != END_NOLOCK || (n_cp > 0 && n - n_cp >= dut.NOLOCK))))
                $display("case %s %s: c_star %.2f -> FLOCK at end code %0d after %0d cycles, then %s at %0d cycles ok",
                         LABEL, name, cs, bank, n_end, outcome, n);
            else begin
                failures = failures + 1;
                $display("FAIL %s %s: c_star %.2f -> code %0d flock %b lock %b cal_fail %b preset %b cp_en %b cp_en at %0d, end at %0d, bad %0d",
                         LABEL, name, cs, bank, flock, lock, cal_fail, preset, cp_en, n_cp, n, bad);
            end
        end else if (expect_fail) begin
            if (cal_fail === 1'b1 && flock === 1'b0 && preset === 1'b1 && cp_en === 1'b0 && bad == 0)
                $display("case %s %s: c_star %.2f -> cal_fail after %0d cycles, code %0d, preset held ok",
                         LABEL, name, cs, n, bank);
            else begin
                failures = failures + 1;
                $display("FAIL %s %s: c_star %.2f expected cal_fail; flock %b cal_fail %b code %0d preset %b cp_en %b bad %0d",
                         LABEL, name, cs, flock, cal_fail, bank, preset, cp_en, bad);
            end
        end else begin
            if (flock === 1'b1 && cal_fail === 1'b0 && err <= 1.0 && err >= -1.0 && bad == 0) begin
                $display("case %s %s: c_star %.2f -> code %0d (error %+.2f code) in %0d cycles (%.2f us) ok",
                         LABEL, name, cs, bank, err, n, n * m.t_ref / 1000.0);
                if (n > worst_cyc) worst_cyc = n;
            end else begin
                failures = failures + 1;
                $display("FAIL %s %s: c_star %.2f -> flock %b cal_fail %b code %0d (error %+.2f) after %0d cycles, bad %0d",
                         LABEL, name, cs, flock, cal_fail, bank, err, n, bad);
            end
        end
    endtask

    initial begin
        #(0.1);                                  // reset falls after every process waits on it
        // in the bank, 11 MHz a code: targets on both sides of the start code 32 and both ends
        run_case("end_top_0.7",   0.7, 0.011, 0, IN_BANK);
        run_case("end_top_1.2",   1.2, 0.011, 0, IN_BANK);
        run_case("low_2.6",       2.6, 0.011, 0, IN_BANK);
        run_case("low_13.4",     13.4, 0.011, 0, IN_BANK);
        run_case("mid_24.8",     24.8, 0.011, 0, IN_BANK);
        run_case("mid_31.5",     31.5, 0.011, 0, IN_BANK);
        run_case("mid_32.2",     32.2, 0.011, 0, IN_BANK);
        run_case("high_39.7",    39.7, 0.011, 0, IN_BANK);
        run_case("high_40.3",    40.3, 0.011, 0, IN_BANK);
        run_case("high_51.9",    51.9, 0.011, 0, IN_BANK);
        run_case("high_60.5",    60.5, 0.011, 0, IN_BANK);
        run_case("end_low_62.2", 62.2, 0.011, 0, IN_BANK);
        run_case("end_low_62.7", 62.7, 0.011, 0, IN_BANK);
        // a steep bank (20 MHz a code): at the first comparisons the feedback is faster by
        // more than b a period and only the coarse check at ref edge K16 reads it right
        run_case("steep_61.6",   61.6, 0.020, 0, IN_BANK);
        run_case("steep_1.4",     1.4, 0.020, 0, IN_BANK);
        // calibration that cannot succeed
        run_case("out_below_64.5", 64.5, 0.011, 0, END_LOCK);
        run_case("out_above_-0.7", -0.7, 0.011, 0, END_LOCK);
        run_case("dead_divider",   30.0, 0.011, 1, FAILS);
        // more targets near both ends and the middle of the bank
        run_case("top_0.6",        0.6, 0.011, 0, IN_BANK);
        run_case("mid_31.3",      31.3, 0.011, 0, IN_BANK);
        run_case("end_low_62.4",  62.4, 0.011, 0, IN_BANK);
        run_case("out_below_64.5b", 64.5, 0.011, 0, END_LOCK);
        // end codes (R13): on the code, a fraction beyond, and beyond the fine range
        run_case("end_0_on",       0.0, 0.011, 0, END_LOCK);
        run_case("end_0_beyond",  -0.4, 0.011, 0, END_LOCK);
        run_case("end_0_far",     -4.0, 0.011, 0, END_FAIL);
        run_case("end_0_nolock",  -1.5, 0.011, 0, END_NOLOCK);
        run_case("end_63_on",     63.0, 0.011, 0, END_LOCK);
        run_case("end_63_beyond", 63.4, 0.011, 0, END_LOCK);
        run_case("end_63_far",    72.0, 0.011, 0, END_FAIL);
        run_case("end_63_nolock", 64.5, 0.011, 0, END_NOLOCK);
        cases = cases + 1;
        if (m.bank_wait_bad == 0 && m.releases > 0)
            $display("case %s bank_wait: %0d divider releases, least %.1f ns after a code change ok",
                     LABEL, m.releases, m.bank_wait_min);
        else begin
            failures = failures + 1;
            $display("FAIL %s bank_wait: %0d of %0d releases under 15 ns after a code change (least %.1f ns)",
                     LABEL, m.bank_wait_bad, m.releases, m.bank_wait_min);
        end
        $display("search_worst_cycles = %0d", worst_cyc);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        if (failures == 0) $display("PASS"); else $display("FAIL");
        $finish;
    end
endmodule
