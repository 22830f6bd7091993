// Reset for one clock domain: asynchronous assert, release on the second clock edge.
`timescale 1ns/1ps
module nagare_rst_sync (
    input  logic clk,
    input  logic arst_n,
    output logic rst_n
);
    logic r1;
    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) {rst_n, r1} <= 2'b00;
        else         {rst_n, r1} <= {r1, 1'b1};
endmodule
