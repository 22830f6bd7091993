// nagare_rst_sync: reset for one clock domain, asserted asynchronously with arst_n, released
// on the second rising edge of clk after arst_n rises (two flops, so a release close to an
// edge cannot leave the domain half in reset).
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
