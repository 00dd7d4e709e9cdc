// Double-balanced mixer
`timescale 1ns/1ps

module mixer (
    input  logic tick,
    input  logic reference,
    input  real  v_in,
    input  real  g_mix,
    input  real  k3,
    input  real  k5,
    input  real  f_pole,
    output real  v_out
);
    real v_static;

    // odd transfer of the degenerated pair, signed by the reference
    always @(posedge tick)
        v_static = (reference ? 1.0 : -1.0)*g_mix*v_in*(1.0 + k3*v_in*v_in + k5*v_in*v_in*v_in*v_in);

    pole load (.tick(tick), .x(v_static), .f_pole(f_pole), .y(v_out));
endmodule
