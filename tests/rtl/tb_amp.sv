// Amplitude calibration of the tail code around pll_beh: targets, failures, hold, override.
`timescale 1ns/1fs
module tb_amp;
    localparam int MAX_CYC = 4000;              // bound from reset to lock
    localparam int FAIL_CYC = 400;              // bound from reset to an amplitude cal_fail
    localparam logic [3:0] S_AMP = 4'd11;

    logic rst_n;
    logic [3:0] reg_addr = 4'd0; logic [15:0] reg_wdata = 16'd0; logic reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic ref_clk, fb_clk, early, inwin, amp_high;
    logic [5:0] bank; logic [3:0] p, tail;
    logic div_rst, cp_en, preset, osc_en, lock, lol, flock, cal_fail, wide;

    pll_beh m (.bank, .p, .tail, .div_rst, .cp_en, .preset, .osc_en, .wide, .ref_clk, .fb_clk, .early, .inwin,
               .amp_high);
    nagare_ctrl dut (.*);

    integer failures = 0, cases = 0;

    task automatic verdict(input string name, input bit ok, input string detail);
        cases = cases + 1;
        if (ok) $display("case amp %s: %s ok", name, detail);
        else begin
            failures = failures + 1;
            $display("FAIL amp %s: %s", name, detail);
        end
    endtask

    // REGISTER ACCESS
    task automatic wr(input logic [3:0] a, input logic [15:0] d);
        @(negedge ref_clk); reg_addr = a; reg_wdata = d; reg_we = 1'b1;
        @(negedge ref_clk); reg_we = 1'b0; reg_addr = 4'd0;
    endtask
    task automatic rd(input logic [3:0] a, output logic [15:0] d);
        @(negedge ref_clk); reg_addr = a;
        #(0.5) d = reg_rdata;
        reg_addr = 4'd0;
    endtask

    // SEARCH MONITOR
    // Length of each amplitude search, the tail at its end, and the bank while at code 63.
    integer amp_len = 0, amp_runs = 0, bank_bad = 0;
    integer len_first = 0, len_base = 0;
    logic [3:0] tail_first = 'x;
    always @(posedge ref_clk)
        if (rst_n === 1'b1) begin
            if (dut.state == S_AMP) begin
                amp_len = amp_len + 1;
                if (!dut.amp_base && bank !== 6'd63) bank_bad = bank_bad + 1;
            end else if (amp_len != 0) begin
                // a held code passes through in one cycle: no search
                if (amp_len > 1) amp_runs = amp_runs + 1;
                if (dut.amp_base) len_base = amp_len;
                else begin len_first = amp_len; tail_first = tail; end
                amp_len = 0;
            end
        end

    task automatic settings(input integer target);
        m.c_star = 30.6; m.kc = 0.011; m.b_min = 1.19; m.vco_ph = 0.05; m.ref_ph = 1.0;
        m.f_stuck = 0.0; m.range_lo = 0.08; m.range_hi = 0.03; m.inwin_force = -1;
        m.ki = 0.0; m.integ = 0.0; m.kt = 0.0;
        m.amp_target = target; m.amp_per_code = 0.0; m.amp_stuck = -1;
        amp_runs = 0; amp_len = 0; bank_bad = 0; len_first = 0; len_base = 0; tail_first = 'x;
    endtask

    task automatic reset_pulse();
        rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        #(1.0) rst_n = 1'b1;
    endtask

    task automatic wait_lock(output integer n);
        n = 0;
        while (lock !== 1'b1 && cal_fail !== 1'b1 && n < MAX_CYC) begin @(posedge ref_clk); n = n + 1; end
    endtask

    task automatic wait_fail(output integer n);
        n = 0;
        while (cal_fail !== 1'b1 && lock !== 1'b1 && n < FAIL_CYC) begin @(posedge ref_clk); n = n + 1; end
        repeat (2) @(posedge ref_clk);
    endtask

    // TARGETS
    // Four steps of AMP_WAIT + 2 cycles, five when code 0 must be read as well.
    task automatic case_target(input integer target);
        integer n, steps, pump0;
        settings(target);
        reset_pulse();
        wait_lock(n);
        pump0 = m.tail_steps_pump;
        steps = (target <= 1) ? 5 : 4;
        verdict($sformatf("target_%0d", target),
                lock === 1'b1 && cal_fail === 1'b0 && tail_first == target && tail === target &&
                amp_runs == 2 && len_first == steps * (dut.AMP_WAIT + 2) &&
                len_base == steps * (dut.AMP_WAIT + 2) && bank_bad == 0 && m.tail_steps_pump == 0 &&
                m.bank_wait_bad == 0,
                $sformatf("tail %0d at code 63 and %0d at code %0d, searches of %0d and %0d cycles (%.2f us each), lock %.2f us",
                          tail_first, tail, bank, len_first, len_base, len_first * m.t_ref / 1000.0,
                          n * m.t_ref / 1000.0));
    endtask

    // A target the tail cannot reach, or a comparator stuck, stops in cal_fail.
    task automatic case_fail(input string name, input integer target, input integer stuck);
        integer n;
        settings(target);
        m.amp_stuck = stuck;
        reset_pulse();
        wait_fail(n);
        verdict(name, cal_fail === 1'b1 && flock === 1'b0 && preset === 1'b1 && cp_en === 1'b0 &&
                lock === 1'b0 && n < FAIL_CYC,
                $sformatf("cal_fail %0d cycles after release, tail %0d, preset %b, cp_en %b", n, tail, preset, cp_en));
    endtask

    // The swing grows as the bank empties, so the baseline needs fewer codes than code 63.
    task automatic case_baseline();
        integer n, want;
        settings(12);
        m.amp_per_code = 0.1;
        m.kt = -0.00045;                         // 0.45 MHz a code
        reset_pulse();
        wait_lock(n);
        want = 12 - $rtoi(0.1 * (63 - bank));
        verdict("baseline_lower", lock === 1'b1 && tail_first == 12 && tail === want && m.tail_steps_pump == 0,
                $sformatf("tail %0d at code 63, %0d at the baseline %0d (expected %0d), lock %.2f us",
                          tail_first, tail, bank, want, n * m.t_ref / 1000.0));
    endtask

    // IN LOCK
    // The comparator is moved both ways while locked; the code must not follow it.
    task automatic case_long_lock();
        integer n, k, lost;
        logic [3:0] held;
        settings(8);
        reset_pulse();
        wait_lock(n);
        held = tail; lost = 0;
        for (k = 0; k < 4000; k++) begin
            @(posedge ref_clk);
            if (k % 500 == 0) m.amp_target = (k / 500) % 2 ? 7 : 10;
            if (lock !== 1'b1 || lol !== 1'b0) lost = lost + 1;
        end
        verdict("long_lock", lost == 0 && tail === held && m.tail_steps_pump == 0 && cal_fail === 1'b0,
                $sformatf("4000 cycles (27 us) in lock with the comparator moved both ways every 500: tail %0d -> %0d, %0d steps, %0d cycles out of lock",
                          held, tail, m.tail_steps_pump, lost));
    endtask

    task automatic case_standby();
        integer n, n_rl, steps0;
        logic [3:0] held;
        settings(5);
        reset_pulse();
        wait_lock(n);
        repeat (100) @(posedge ref_clk);
        held = tail;
        wr(4'd1, 16'd2);
        m.amp_target = 11;
        repeat (300) @(posedge ref_clk);
        steps0 = m.tail_steps;
        amp_runs = 0;
        wr(4'd1, 16'd0);
        n_rl = 1;
        while (lock !== 1'b1 && cal_fail !== 1'b1 && n_rl < 600) begin @(posedge ref_clk); n_rl = n_rl + 1; end
        verdict("standby_keeps", lock === 1'b1 && tail === held && held == 5 && m.tail_steps == steps0 &&
                amp_runs == 0 && n_rl * m.t_ref <= 2000.0,
                $sformatf("tail %0d held through standby and relock (comparator moved to 11), relock %.2f us, %0d searches",
                          tail, n_rl * m.t_ref / 1000.0, amp_runs));
    endtask

    // RECALIBRATION
    task automatic case_recal();
        integer n, n_lol;
        settings(8);
        reset_pulse();
        wr(4'd1, 16'd4);
        wait_lock(n);
        repeat (200) @(posedge ref_clk);
        amp_runs = 0;
        m.amp_target = 11;
        m.c_star = 40.2;
        n_lol = 0;
        while (lol !== 1'b1 && n_lol < 400) begin @(posedge ref_clk); n_lol = n_lol + 1; end
        wait_lock(n);
        verdict("recal_searches", lock === 1'b1 && lol === 1'b0 && tail === 4'd11 && amp_runs == 2 &&
                bank_bad == 0 && m.tail_steps_pump == 0,
                $sformatf("loss of lock, recalibration: tail 8 -> %0d in %0d searches, code %0d, lock", tail, amp_runs, bank));
    endtask

    // REGISTERS
    task automatic case_registers();
        logic [15:0] v, w, c;
        integer n;
        settings(6);
        reset_pulse();
        rd(4'd10, v); rd(4'd11, w);
        wr(4'd11, 16'd2);   rd(4'd11, c);
        verdict("reset_values", v === 16'h0008 && w === 16'd16 && c === 16'd4,
                $sformatf("TAIL %h, AMP_WAIT %0d, written 2 reads %0d", v, w, c));
        wr(4'd11, 16'd100); rd(4'd11, c);
        wr(4'd11, 16'd24);  rd(4'd11, w);
        wait_lock(n);
        verdict("wait_field", c === 16'd63 && w === 16'd24 && tail === 4'd6 && len_first == 4 * 26 &&
                len_base == 4 * 26,
                $sformatf("AMP_WAIT 100 reads %0d, 24 reads %0d: searches of %0d and %0d cycles, tail %0d",
                          c, w, len_first, len_base, tail));
    endtask

    task automatic case_override();
        integer n, steps0;
        logic [15:0] v, w;
        settings(6);
        reset_pulse();
        wr(4'd10, 16'h001d);                     // hold, code 13
        steps0 = m.tail_steps;
        wait_lock(n);
        rd(4'd10, v);
        verdict("override_start", lock === 1'b1 && tail === 4'd13 && amp_runs == 0 && v === 16'h001d &&
                m.tail_steps == steps0 + 1,
                $sformatf("TAIL written 0x1d before the start-up ends: tail %0d, %0d searches, %0d steps, reads %h, lock %.2f us",
                          tail, amp_runs, m.tail_steps - steps0, v, n * m.t_ref / 1000.0));
        wr(4'd10, 16'h0013);
        @(posedge ref_clk); #(1.0);
        rd(4'd10, v);
        wr(4'd10, 16'h0002);
        rd(4'd10, w);
        verdict("override_lock", lock === 1'b1 && tail === 4'd3 && v === 16'h0013 && w === 16'h0003,
                $sformatf("written 0x13 in lock: tail %0d, reads %h; hold cleared: reads %h", tail, v, w));
    endtask

    initial begin
        #(0.1);
        case_target(1);
        case_target(7);
        case_target(8);
        case_target(15);
        case_fail("target_0", 0, -1);
        case_fail("target_unreached", 16, -1);
        case_fail("stuck_high", 8, 1);
        case_fail("stuck_low", 8, 0);
        case_baseline();
        case_long_lock();
        case_standby();
        case_recal();
        case_registers();
        case_override();
        verdict("bank_wait", m.bank_wait_bad == 0 && m.releases > 0,
                $sformatf("%0d divider releases, least %.1f ns after a code or tail change", m.releases, m.bank_wait_min));
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        if (failures == 0) $display("PASS"); else $display("FAIL");
        $finish;
    end
endmodule
