// Transimpedance amplifier
`timescale 1ns/1ps

module tia (
    input  logic tick,
    input  real  i_pd,
    input  real  r_f,
    input  real  k2,
    input  real  k3,
    input  real  f_pole,
    output real  v_out
);
    real v_static;

    // static transfer over the operating swing, then the closed-loop pole
    always @(posedge tick)
        v_static = r_f*i_pd*(1.0 + k2*i_pd + k3*i_pd*i_pd);

    pole closed_loop (.tick(tick), .x(v_static), .f_pole(f_pole), .y(v_out));
endmodule
