// nagare_mash: MASH 1-1 sigma-delta modulator, 16-bit fraction f, in the feedback domain.
//
//   stage 1: acc1 <- acc1 + f,          carry c1
//   stage 2: acc2 <- acc2 + acc1_new,   carry c2
//   y = c1 + c2 - c2[n-1]  in {-1, 0, 1, 2};  mean(y) = f / 2^16
//
// Both stages are taken from one three-input sum, acc2 + acc1 + f, whose two carry bits ct are
// c1 + c2 (acc2 + acc1_new = acc2 + acc1 + f - 2^16 c1), so no 16-bit adder waits for another:
// fb_clk may run at 5.0 ns. The output is given as m = y + 1 = ct + (1 - c2[n-1]), in 0..3,
// so the divider's p = 29 + y - 16 = 12 + m.
//
// From cleared accumulators the sum of y over the first 2^16 steps is exactly f: stage 1 makes
// exactly f carries, and on step 2^16 acc1_new is 0, so stage 2 makes no carry there and the
// -c2[n-1] terms telescope to zero.
`timescale 1ns/1ps
module nagare_mash (
    input  logic        clk,
    input  logic        clr_n,   // asynchronous clear of both accumulators and c2[n-1]
    input  logic        run,     // step on this edge; when low the modulator is idle and cleared
    input  logic [15:0] f,
    output logic [1:0]  m        // y + 1 for the step that the next edge takes
);
    logic [15:0] acc1, acc2;
    logic        c2_d;
    logic [16:0] s1;
    logic [17:0] s2;
    logic        c1, c2;
    logic [1:0]  ct;

    assign s1 = {1'b0, acc1} + {1'b0, f};
    assign s2 = {2'b00, acc2} + {2'b00, acc1} + {2'b00, f};
    assign c1 = s1[16];
    assign ct = s2[17:16];
    assign c2 = (ct != {1'b0, c1});             // ct - c1 is 0 or 1
    assign m  = ct + {1'b0, ~c2_d};

    always_ff @(posedge clk or negedge clr_n)
        if (!clr_n) begin
            acc1 <= '0; acc2 <= '0; c2_d <= 1'b0;
        end else if (run) begin
            acc1 <= s1[15:0]; acc2 <= s2[15:0]; c2_d <= c2;
        end else begin
            acc1 <= '0; acc2 <= '0; c2_d <= 1'b0;
        end
endmodule
