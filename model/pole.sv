// One-pole low-pass
`timescale 1ns/1ps

module pole (
    input  logic tick,
    input  real  x,
    input  real  f_pole,
    output real  y
);
    real t_last;

    initial begin
        y = 0.0;
        t_last = 0.0;
    end

    // advance exactly for an input held since the last step
    always @(posedge tick) begin
        y = x + (y - x)*$exp(-2.0*3.141592653589793*f_pole*($realtime - t_last)*1.0e-9);
        t_last = $realtime;
    end
endmodule
