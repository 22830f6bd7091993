// Two-flop synchroniser for one quasi-static level.
`timescale 1ns/1ps
module nagare_sync2 (
    input  logic clk,
    input  logic clr_n,
    input  logic d,
    output logic q
);
    logic s1;
    always_ff @(posedge clk or negedge clr_n)
        if (!clr_n) {q, s1} <= 2'b00;
        else        {q, s1} <= {s1, d};
endmodule
