// Registers, skip_search, standby and relock, loss of lock, recalibration and the crossing.
`timescale 1ns/1fs
module tb_loop;
    parameter int SEED = 20261222;
    localparam int MAX_CYC = 4000;              // bound from reset to lock

    logic rst_n;
    logic [3:0] reg_addr = 4'd0; logic [15:0] reg_wdata = 16'd0; logic reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic ref_clk, fb_clk, early, inwin;
    logic [5:0] bank; logic [3:0] p, tail; logic amp_high;
    logic div_rst, cp_en, preset, osc_en, lock, lol, flock, cal_fail, wide;

    pll_beh m (.bank, .p, .tail, .div_rst, .cp_en, .preset, .osc_en, .wide, .ref_clk, .fb_clk, .early, .inwin,
               .amp_high);
    nagare_ctrl dut (.*);

    integer failures = 0, cases = 0, seed = SEED;

    task automatic verdict(input string name, input bit ok, input string detail);
        cases = cases + 1;
        if (ok) $display("case loop %s: %s ok", name, detail);
        else begin
            failures = failures + 1;
            $display("FAIL loop %s: %s", name, detail);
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

    task automatic settings(input real cs);
        m.c_star = cs; m.kc = 0.011; m.b_min = 1.19; m.vco_ph = 0.05; m.ref_ph = 1.0;
        m.f_stuck = 0.0; m.range_lo = 0.08; m.range_hi = 0.03; m.inwin_force = -1;
        m.ki = 0.0; m.integ = 0.0;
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

    task automatic cold_lock(input real cs, input logic [3:0] control, output integer n);
        settings(cs);
        reset_pulse();
        if (control != 4'd0) wr(4'd1, {12'd0, control});
        wait_lock(n);
    endtask

    // RACES SEEN
    integer races = 0;
    always @(posedge ref_clk) if (rst_n === 1'b1 && dut.state == 4'd3 && dut.cnt == 10'd1) races = races + 1;

    // REGISTERS
    task automatic case_registers();
        logic [15:0] v;
        bit ok;
        string s;
        settings(30.0);
        reset_pulse();
        ok = 1'b1; s = "";
        rd(4'd0, v); if (v !== 16'h0520 && v !== 16'h0720) begin ok = 0; s = {s, $sformatf(" status %h", v)}; end
        rd(4'd1, v); if (v !== 16'd0)     begin ok = 0; s = {s, " control"}; end
        rd(4'd2, v); if (v !== 16'd32)    begin ok = 0; s = {s, " code"}; end
        rd(4'd3, v); if (v !== 16'd34734) begin ok = 0; s = {s, " frac"}; end
        rd(4'd4, v); if (v !== 16'd9829)  begin ok = 0; s = {s, " depth"}; end
        rd(4'd5, v); if (v !== 16'd1073)  begin ok = 0; s = {s, " step"}; end
        rd(4'd6, v); if (v !== 16'd32)    begin ok = 0; s = {s, " lock_run"}; end
        rd(4'd7, v); if (v !== 16'd32)    begin ok = 0; s = {s, " lol_run"}; end
        rd(4'd8, v); if (v !== 16'd2)     begin ok = 0; s = {s, " lol_diff"}; end
        rd(4'd9, v); if (v !== 16'd600)   begin ok = 0; s = {s, " nolock"}; end
        rd(4'd12, v); if (v !== 16'd0)    begin ok = 0; s = {s, " unused"}; end
        verdict("reset_values", ok, {"every register at its reset value after reset", s});

        ok = 1'b1; s = "";
        wr(4'd1, 16'hfff4); rd(4'd1, v); if (v !== 16'd4)     begin ok = 0; s = {s, $sformatf(" control %h", v)}; end
        wr(4'd1, 16'd0);
        wr(4'd2, 16'd17);   rd(4'd2, v); if (v !== 16'd17)    begin ok = 0; s = {s, " code"}; end
        wr(4'd2, 16'd200);  rd(4'd2, v); if (v !== 16'd63)    begin ok = 0; s = {s, " code clamp"}; end
        wr(4'd3, 16'd20000); rd(4'd3, v); if (v !== 16'd20000) begin ok = 0; s = {s, " frac"}; end
        wr(4'd3, 16'd50000); rd(4'd3, v); if (v !== 16'd34734) begin ok = 0; s = {s, " frac clamp"}; end
        wr(4'd4, 16'd4000); rd(4'd4, v); if (v !== 16'd4000)  begin ok = 0; s = {s, " depth"}; end
        wr(4'd4, 16'd3);    rd(4'd4, v); if (v !== 16'd16)    begin ok = 0; s = {s, " depth low"}; end
        wr(4'd4, 16'd65535); rd(4'd4, v); if (v !== 16'd9829) begin ok = 0; s = {s, " depth high"}; end
        wr(4'd5, 16'd0);    rd(4'd5, v); if (v !== 16'd1)     begin ok = 0; s = {s, " step low"}; end
        wr(4'd5, 16'd9000); rd(4'd5, v); if (v !== 16'd2047)  begin ok = 0; s = {s, " step high"}; end
        wr(4'd6, 16'd2);    rd(4'd6, v); if (v !== 16'd8)     begin ok = 0; s = {s, " lock_run low"}; end
        wr(4'd6, 16'd100);  rd(4'd6, v); if (v !== 16'd63)    begin ok = 0; s = {s, " lock_run high"}; end
        wr(4'd7, 16'd40);   rd(4'd7, v); if (v !== 16'd40)    begin ok = 0; s = {s, " lol_run"}; end
        wr(4'd7, 16'd0);    rd(4'd7, v); if (v !== 16'd8)     begin ok = 0; s = {s, " lol_run low"}; end
        wr(4'd8, 16'd1);    rd(4'd8, v); if (v !== 16'd2)     begin ok = 0; s = {s, " lol_diff low"}; end
        wr(4'd8, 16'd99);   rd(4'd8, v); if (v !== 16'd15)    begin ok = 0; s = {s, " lol_diff high"}; end
        wr(4'd9, 16'd10);   rd(4'd9, v); if (v !== 16'd150)   begin ok = 0; s = {s, " nolock low"}; end
        wr(4'd9, 16'd5000); rd(4'd9, v); if (v !== 16'd1023)  begin ok = 0; s = {s, " nolock high"}; end
        wr(4'd0, 16'hffff); rd(4'd2, v); if (v !== 16'd63)    begin ok = 0; s = {s, " status write"}; end
        verdict("write_clamp", ok, {"writes read back, out of range clamped, status not writable", s});

        // parameters in use by the fb domain refuse writes
        ok = 1'b1; s = "";
        wr(4'd1, 16'd1); rd(4'd1, v);
        wr(4'd4, 16'd2000); rd(4'd4, v); if (v !== 16'd9829)  begin ok = 0; s = {s, " depth taken"}; end
        wr(4'd5, 16'd2000); rd(4'd5, v); if (v !== 16'd2047)  begin ok = 0; s = {s, " step taken"}; end
        wr(4'd1, 16'd0);
        wr(4'd4, 16'd2000); rd(4'd4, v); if (v !== 16'd2000)  begin ok = 0; s = {s, " depth refused"}; end
        verdict("write_refused", ok, {"spread depth and step refused while spread is on, taken when off", s});
    endtask

    // STATUS WORD IN LOCK
    task automatic case_status();
        integer n;
        logic [15:0] v;
        cold_lock(30.6, 4'd0, n);
        repeat (10) @(posedge ref_clk);
        rd(4'd0, v);
        verdict("status_lock", v === {1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 2'b00, bank},
                $sformatf("status %h in lock (lock, flock, cp_en, osc_en, code %0d)", v, bank));
    endtask

    // SKIP_SEARCH
    task automatic case_skip(input string name, input integer at_cycle, input logic [5:0] stored);
        integer n, n_lock;
        settings(stored + 0.3);
        races = 0;
        rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        #(1.0) rst_n = 1'b1;
        // the write lands on ref edge at_cycle after the release
        repeat (at_cycle - 2) @(posedge ref_clk);
        fork
            wr(4'd2, {10'd0, stored});
        join
        wr(4'd1, 16'd8);
        wait_lock(n_lock);
        n = n_lock + at_cycle + 2;
        verdict(name, lock === 1'b1 && flock === 1'b1 && races == 0 && bank === stored && cal_fail === 1'b0,
                $sformatf("CODE %0d and skip_search written by ref edge %0d: %0d races, code %0d, lock %.2f us after release",
                          stored, at_cycle + 2, races, bank, n * m.t_ref / 1000.0));
    endtask

    // STANDBY AND RELOCK
    task automatic case_standby(input string name, input logic [3:0] control, input integer hold);
        integer n, n_rl;
        logic [5:0] code0;
        logic [21:0] u0, u1;
        logic [15:0] v;
        bit ok_in;
        cold_lock(30.6, control, n);
        repeat (control[0] ? 3000 : 100) @(posedge ref_clk);
        code0 = bank;
        wr(4'd1, {12'd0, control | 4'd2});
        repeat (4) @(posedge ref_clk);
        rd(4'd0, v);
        ok_in = osc_en === 1'b0 && div_rst === 1'b1 && cp_en === 1'b0 && preset === 1'b0 &&
                lock === 1'b0 && v[7] === 1'b1;
        u0 = dut.u_fb.u;
        repeat (hold) @(posedge ref_clk);
        u1 = dut.u_fb.u;
        wr(4'd1, {12'd0, control});
        n_rl = 1;
        while (lock !== 1'b1 && cal_fail !== 1'b1 && n_rl < 600) begin @(posedge ref_clk); n_rl = n_rl + 1; end
        verdict(name, ok_in && u0 == u1 && lock === 1'b1 && bank === code0 && lol === 1'b0 &&
                cal_fail === 1'b0 && n_rl * m.t_ref <= 2000.0 && m.bank_wait_bad == 0,
                $sformatf("standby for %0d cycles (outputs %b, spread offset held %0d/%0d), relock %.2f us after standby cleared, code %0d -> %0d",
                          hold, ok_in, u0 >> 8, u1 >> 8, n_rl * m.t_ref / 1000.0, code0, bank));
    endtask

    // LOSS OF LOCK
    task automatic case_lol_step();
        integer n, n_lol;
        cold_lock(30.6, 4'd0, n);
        repeat (200) @(posedge ref_clk);
        m.c_star = m.c_star + 10.0;             // 110 MHz: beyond the fine range
        n_lol = 0;
        while (lol !== 1'b1 && n_lol < 400) begin @(posedge ref_clk); n_lol = n_lol + 1; end
        repeat (300) @(posedge ref_clk);
        verdict("lol_frequency_step", lol === 1'b1 && lock === 1'b0 && cal_fail === 1'b0 && cp_en === 1'b1,
                $sformatf("110 MHz step: lol after %0d cycles, sticky 300 cycles later, no recalibration", n_lol));
    endtask

    task automatic case_lol_count();
        integer n, n_lol;
        cold_lock(30.6, 4'd0, n);
        repeat (200) @(posedge ref_clk);
        m.inwin_force = 1;                       // only the count can see it
        m.f_stuck = -0.3;
        n_lol = 0;
        while (lol !== 1'b1 && n_lol < 400) begin @(posedge ref_clk); n_lol = n_lol + 1; end
        verdict("lol_count", lol === 1'b1 && lock === 1'b0 && n_lol <= 96,
                $sformatf("inwin held high, feedback 6.7 %% slow: lol by the count after %0d cycles", n_lol));
    endtask

    task automatic case_lol_inwin();
        integer n, n_lol;
        bit early_lol;
        cold_lock(30.6, 4'd0, n);
        repeat (200) @(posedge ref_clk);
        @(posedge ref_clk);
        m.inwin_force = 0;
        n_lol = 0;
        while (lol !== 1'b1 && n_lol < 400) begin @(posedge ref_clk); n_lol = n_lol + 1; end
        // the flag is sampled on the falling edge and lol is a flop: 32 low samples, plus 2
        verdict("lol_inwin", lol === 1'b1 && n_lol >= 32 && n_lol <= 35,
                $sformatf("inwin held low in lock: lol after %0d cycles (32 running)", n_lol));
    endtask

    // RECALIBRATION
    task automatic case_recal();
        integer n, n_lol, n_rl;
        logic [5:0] code0;
        cold_lock(30.6, 4'd4, n);
        repeat (200) @(posedge ref_clk);
        code0 = bank;
        m.c_star = 40.2;
        n_lol = 0;
        while (lol !== 1'b1 && n_lol < 400) begin @(posedge ref_clk); n_lol = n_lol + 1; end
        n_rl = 0;
        while (lock !== 1'b1 && cal_fail !== 1'b1 && n_rl < MAX_CYC) begin @(posedge ref_clk); n_rl = n_rl + 1; end
        verdict("recalibration", lock === 1'b1 && lol === 1'b0 && flock === 1'b1 && cal_fail === 1'b0 &&
                (bank == 40 || bank == 41) && m.bank_wait_bad == 0,
                $sformatf("target moved 9.6 codes: lol after %0d cycles, searched again, code %0d -> %0d, lock %.2f us later, lol cleared",
                          n_lol, code0, bank, n_rl * m.t_ref / 1000.0));

        // lost again straight after it
        repeat (100) @(posedge ref_clk);
        m.c_star = 50.0;
        n = 0;
        while (cal_fail !== 1'b1 && n < 600) begin @(posedge ref_clk); n = n + 1; end
        repeat (4) @(posedge ref_clk);
        verdict("recal_then_lol", cal_fail === 1'b1 && lol === 1'b1 && preset === 1'b1 && cp_en === 1'b0 && lock === 1'b0,
                $sformatf("lost again 100 cycles after the recalibration's lock: cal_fail after %0d cycles, preset held", n));
    endtask

    // A loss of lock long after a recalibration starts another one.
    task automatic case_recal_late();
        integer n, n_rl;
        cold_lock(30.6, 4'd4, n);
        repeat (200) @(posedge ref_clk);
        m.c_star = 40.2;
        n = 0;
        while ((lock !== 1'b0 || lol !== 1'b1) && n < 400) begin @(posedge ref_clk); n = n + 1; end
        wait_lock(n_rl);
        repeat (dut.RECAL_HOLD + 100) @(posedge ref_clk);
        m.c_star = 30.6;
        n = 0;
        while ((lock !== 1'b0 || lol !== 1'b1) && n < 400) begin @(posedge ref_clk); n = n + 1; end
        wait_lock(n_rl);
        verdict("recal_after_hold", lock === 1'b1 && cal_fail === 1'b0 && lol === 1'b0 && (bank == 30 || bank == 31),
                $sformatf("lost %0d cycles after a recalibration's lock: searched again, code %0d, lock", dut.RECAL_HOLD + 100, bank));
    endtask

    // CROSSING WITH THE EDGES ALIGNED
    // Each Gray bit that changes within 0.2 ns of a ref edge is resolved at random in the first
    // flop, old or new value, as a metastable flop would.
    bit     meta_on = 0;
    integer meta_old = 0, meta_new = 0;
    real    t_ref_edge = -1.0e9, t_gray = -1.0e9;
    logic [7:0] gray_old = '0, gray_now = '0;
    always @(dut.gray) begin
        gray_old = gray_now; gray_now = dut.gray; t_gray = $realtime;
        // a change just after the edge: the flop took the old value, or resolves to the new
        if (meta_on && t_gray - t_ref_edge > 0.0005 && t_gray - t_ref_edge < 0.2) begin
            if ($random(seed) & 1) begin dut.gs1 = gray_now; meta_new = meta_new + 1; end
            else meta_old = meta_old + 1;
        end
    end
    always @(posedge ref_clk) begin
        t_ref_edge = $realtime;
        #(0.001);
        // a change at or just before the edge: the flop took the new value, or resolves to the old
        if (meta_on && t_ref_edge - t_gray >= 0.0 && t_ref_edge - t_gray < 0.2) begin
            if ($random(seed) & 1) begin dut.gs1 = gray_old; meta_old = meta_old + 1; end
            else begin dut.gs1 = gray_now; meta_new = meta_new + 1; end
        end
    end

    task automatic case_sync();
        integer n, k, lost, bad_win, wins;
        real lag_max;
        cold_lock(30.6, 4'd0, n);
        repeat (100) @(posedge ref_clk);
        meta_on = 1; meta_old = 0; meta_new = 0; lost = 0; bad_win = 0; wins = 0; lag_max = 0.0;
        for (k = 0; k < 3000; k++) begin
            @(posedge ref_clk);
            if (lock !== 1'b1 || lol !== 1'b0) lost = lost + 1;
            if (dut.wmark) begin
                wins = wins + 1;
                if (dut.nk_now < 31 || dut.nk_now > 33) bad_win = bad_win + 1;
            end
            if (m.last_lag > lag_max) lag_max = m.last_lag;
            if (-m.last_lag > lag_max) lag_max = -m.last_lag;
        end
        meta_on = 0;
        verdict("sync_aligned", lost == 0 && bad_win == 0 && meta_old > 100 && meta_new > 100,
                $sformatf("feedback within %.3f ns of the reference, 3000 cycles: %0d resolved old, %0d new, %0d of %0d windows off 31..33, %0d cycles without lock",
                          lag_max, meta_old, meta_new, bad_win, wins, lost));
    endtask

    initial begin
        #(0.1);
        case_registers();
        case_status();
        case_skip("skip_search_early", 1, 6'd29);
        case_skip("skip_search_late", 38, 6'd45);
        case_standby("standby_relock", 4'd0, 300);
        case_standby("standby_spread", 4'd1, 300);
        case_lol_step();
        case_lol_count();
        case_lol_inwin();
        case_recal();
        case_recal_late();
        case_sync();
        verdict("bank_wait", m.bank_wait_bad == 0 && m.releases > 0,
                $sformatf("%0d divider releases, least %.1f ns after a code change", m.releases, m.bank_wait_min));
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        if (failures == 0) $display("PASS"); else $display("FAIL");
        $finish;
    end
endmodule
