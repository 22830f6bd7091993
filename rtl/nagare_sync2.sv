// nagare_sync2: two-flop synchroniser for one quasi-static level into clk's domain.
// The clear is asynchronous and active low; it is the destination domain's reset (or a
// restart of the divider, while fb_clk is stopped).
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
