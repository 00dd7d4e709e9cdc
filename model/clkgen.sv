// Two-phase clock
`timescale 1ns/1ps

module clkgen (
    input  logic clk,
    output logic phi1,
    output logic phi2
);
    // phase 1 while clk is high; the non-overlap gap carries no charge
    assign phi1 = clk;
    assign phi2 = ~clk;
endmodule
