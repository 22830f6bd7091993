// MASH 1-1 alone: exact mean over 2^16 steps, output range, phase error and swing.
`timescale 1ns/1ps
module tb_mash;
    logic clk = 1'b0, clr_n, run = 1'b0;
    logic [15:0] f = 16'd0;
    logic [1:0] m;
    nagare_mash dut (.clk, .clr_n, .run, .f, .m);
    always #2.5 clk = ~clk;                      // 200 MHz, the fastest fb_clk

    integer failures = 0, cases = 0;

    task automatic run_case(input integer fv);
        longint sum, n;
        integer y, ymin, ymax;
        real pe, pemax;
        bit swing;
        f = 16'(fv); run = 1'b1; clr_n = 1'b0;
        @(negedge clk); clr_n = 1'b1; run = 1'b0;
        repeat (3) @(negedge clk);                // idle: accumulators held cleared
        if (dut.acc1 !== 16'd0 || dut.acc2 !== 16'd0 || dut.c2_d !== 1'b0) begin
            failures++; $display("FAIL mash F %0d: idle accumulators not cleared", fv);
        end
        run = 1'b1;                               // m now is step 1
        sum = 0; ymin = 9; ymax = -9; pemax = 0.0;
        for (n = 1; n <= 65536; n++) begin
            y = integer'(m) - 1;
            sum += y;
            if (y < ymin) ymin = y;
            if (y > ymax) ymax = y;
            pe = sum - n * fv / 65536.0;
            if (pe < 0) pe = -pe;
            if (pe > pemax) pemax = pe;
            @(negedge clk);
        end
        cases++;
        swing = (fv == 55706 || fv == 34734 || fv == 12345) ? (ymin == -1 && ymax == 2) : 1'b1;
        if (sum == fv && ymin >= -1 && ymax <= 2 && pemax < 1.0 && swing)
            $display("case mash F %0d: sum of y over 65536 steps %0d, y in %0d..%0d, phase error %.3f ok",
                     fv, sum, ymin, ymax, pemax);
        else begin
            failures++;
            $display("FAIL mash F %0d: sum %0d (want %0d), y in %0d..%0d, phase error %.3f",
                     fv, sum, fv, ymin, ymax, pemax);
        end
    endtask

    initial begin
        clr_n = 1'b1;
        #(0.1) clr_n = 1'b0;
        run_case(65535); run_case(55706); run_case(34734); run_case(32768);
        run_case(12345); run_case(1); run_case(2); run_case(65534); run_case(0);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        if (failures == 0) $display("PASS"); else $display("FAIL");
        $finish;
    end
endmodule
