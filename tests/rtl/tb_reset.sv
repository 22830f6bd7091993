// Reset test: no unknown output port and the intended values through reset and release.
`timescale 1ns/1ps
module tb_reset;
    logic ref_clk = 1'b0, fb_clk = 1'b0, fb_run = 1'b0, rst_n;
    logic [3:0] reg_addr = 4'd0; logic [15:0] reg_wdata = 16'd0; logic reg_we = 1'b0;
    logic early = 1'b0, inwin = 1'b0, amp_high = 1'b0;
    logic [15:0] reg_rdata;
    logic [5:0] bank; logic [3:0] p, tail;
    logic div_rst, cp_en, preset, osc_en, lock, lol, flock, cal_fail, wide;

    nagare_ctrl dut (.*);

    initial begin #(2.0); forever #(10.0 / 3.0) ref_clk = ~ref_clk; end   // 150 MHz
    always #(3.3) if (fb_run) fb_clk = ~fb_clk;                          // ~152 MHz, async

    integer failures = 0, cases = 0, unknown = 0;

    function automatic bit known(input logic [15:0] v, input integer w);
        known = 1'b1;
        for (int i = 0; i < w; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) known = 1'b0;
    endfunction

    task automatic check(input string name, input bit in_reset);
        integer u;
        u = 0;
        if (!known(reg_rdata, 16)) u++;
        if (!known({10'd0, bank}, 16)) u++;
        if (!known({12'd0, p}, 16)) u++;
        if (!known({12'd0, tail}, 16)) u++;
        if (!known(div_rst, 1)) u++;
        if (!known(cp_en, 1)) u++;
        if (!known(preset, 1)) u++;
        if (!known(osc_en, 1)) u++;
        if (!known(lock, 1)) u++;
        if (!known(lol, 1)) u++;
        if (!known(flock, 1)) u++;
        if (!known(cal_fail, 1)) u++;
        if (!known(wide, 1)) u++;
        unknown = unknown + u;
        cases++;
        // values held in reset: oscillator off, divider held at N = 30, pump off, vctrl preset
        if (u != 0 || (in_reset && !(bank === 6'd32 && p === 4'd14 && tail === 4'd8 && div_rst === 1'b1 &&
                cp_en === 1'b0 && preset === 1'b1 && osc_en === 1'b0 && lock === 1'b0 &&
                lol === 1'b0 && flock === 1'b0 && cal_fail === 1'b0 && wide === 1'b0 &&
                reg_rdata === 16'h0520)) || (!in_reset && (p !== 4'd14 || cp_en !== 1'b0 || preset !== 1'b1))) begin
            failures++;
            $display("FAIL reset %s: %0d unknown outputs; bank %b p %b tail %b div_rst %b cp_en %b preset %b osc_en %b lock %b flock %b cal_fail %b rdata %h",
                     name, u, bank, p, tail, div_rst, cp_en, preset, osc_en, lock, flock, cal_fail, reg_rdata);
        end else
            $display("case reset %s: all 13 output ports known ok", name);
    endtask

    initial begin
        #(0.2) rst_n = 1'b0;                     // from x, before any clock edge
        #(0.3) check("async_assert", 1'b1);
        repeat (10) @(posedge ref_clk);
        #(1.0) check("held_10_cycles_fb_stopped", 1'b1);
        rst_n = 1'b1;
        repeat (5) @(posedge ref_clk);
        #(1.0) check("released_fb_stopped", 1'b0);
        fb_run = 1'b1;
        repeat (40) @(posedge ref_clk);
        #(1.0) check("running_fb_clocked", 1'b0);
        #(1.7) rst_n = 1'b0;                     // mid-cycle, both clocks running
        #(0.5) check("async_assert_running", 1'b1);
        $display("unknown_outputs = %0d", unknown);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        if (failures == 0) $display("PASS"); else $display("FAIL");
        $finish;
    end
endmodule
