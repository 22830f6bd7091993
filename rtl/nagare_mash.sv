// MASH 1-1 modulator with a 16-bit fraction, both stages from one three-input sum.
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
