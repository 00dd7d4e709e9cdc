// Fleischer-Laker E-circuit biquad
`timescale 1ns/1ps

module bq #(
    parameter real C_A = 1.0,
    parameter real C_B = 16.0,
    parameter real C_C = 1.0,
    parameter real C_D = 16.0,
    parameter real C_E = 23.0,
    parameter real C_G = 2.0,
    parameter real C_X1 = 0.0,
    parameter real C_X2 = 0.0
) (
    input  logic phi1,
    input  real  v_in,
    input  real  a0_1,
    input  real  a0_2,
    output real  v1,
    output real  v_out
);
    real e1;
    real e2;
    real v1_next;
    real v_out_next;

    initial begin
        v1 = 0.0;
        v_out = 0.0;
    end

    // conserve charge on both virtual grounds at the end of phase 1
    // C_g and C_a were charged in phase 2 and C_c was reset, so each joins its virtual ground
    // now, and every capacitor on a virtual ground also carries the OTA's input v/A0.
    always @(posedge phi1) begin
        e1 = 1.0/a0_1;
        e2 = 1.0/a0_2;

        v_out_next = ((C_B*(1.0 + e2) + C_X2*e2)*v_out - C_A*v1)
                   / (C_B*(1.0 + e2) + (C_X2 + C_A)*e2);

        v1_next = ((C_D*(1.0 + e1) + (C_E + C_X1)*e1)*v1
                   - C_G*v_in + C_C*v_out_next + C_E*(v_out_next - v_out))
                / (C_D*(1.0 + e1) + (C_E + C_X1 + C_G + C_C)*e1);

        v_out = v_out_next;
        v1 = v1_next;
    end
endmodule
