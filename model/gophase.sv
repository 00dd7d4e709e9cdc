// gophase channel model
`timescale 1ns/1ps

module gophase #(
    parameter real TIA_RF_FAST = 50.0e3,
    parameter real TIA_K2_FAST = 0.0,
    parameter real TIA_K3_FAST = 0.0,
    parameter real TIA_POLE_FAST = 5.0e6,
    parameter real MIX_GAIN_FAST = 1.0,
    parameter real MIX_K3_FAST = 0.0,
    parameter real MIX_K5_FAST = 0.0,
    parameter real MIX_POLE_FAST = 70.0e3,
    parameter real OTA1_A0_FAST = 2000.0,
    parameter real OTA2_A0_FAST = 2000.0,
    parameter real TIA_RF_SLOW = 50.0e3,
    parameter real TIA_K2_SLOW = 0.0,
    parameter real TIA_K3_SLOW = 0.0,
    parameter real TIA_POLE_SLOW = 5.0e6,
    parameter real MIX_GAIN_SLOW = 1.0,
    parameter real MIX_K3_SLOW = 0.0,
    parameter real MIX_K5_SLOW = 0.0,
    parameter real MIX_POLE_SLOW = 70.0e3,
    parameter real OTA1_A0_SLOW = 2000.0,
    parameter real OTA2_A0_SLOW = 2000.0,
    parameter real C_A = 1.0,
    parameter real C_B = 16.0,
    parameter real C_C = 1.0,
    parameter real C_D = 16.0,
    parameter real C_E = 23.0,
    parameter real C_G = 2.0,
    parameter real C_X1 = 0.0,
    parameter real C_X2 = 0.0,
    parameter real VCM_OUT = 0.9,
    parameter real STEP_FAST = 2.5,
    parameter real STEP_SLOW = 20.0
) (
    input  real  i_pd,
    input  logic reference,
    input  logic clk,
    input  logic speed,
    output real  outp,
    output real  outn
);
    logic tick = 1'b0;
    logic phi1;
    logic phi2;
    real tia_rf, tia_k2, tia_k3, tia_pole;
    real mix_gain, mix_k3, mix_k5, mix_pole;
    real ota1_a0, ota2_a0;
    real v_tia, v_mix, v1, v_out;

    // step the continuous blocks a hundredth of a clock period apart
    always #(((speed === 1'b1) ? STEP_FAST : STEP_SLOW)/2.0) tick = ~tick;

    bias #(
        .TIA_RF_FAST(TIA_RF_FAST), .TIA_K2_FAST(TIA_K2_FAST), .TIA_K3_FAST(TIA_K3_FAST),
        .TIA_POLE_FAST(TIA_POLE_FAST), .MIX_GAIN_FAST(MIX_GAIN_FAST), .MIX_K3_FAST(MIX_K3_FAST),
        .MIX_K5_FAST(MIX_K5_FAST), .MIX_POLE_FAST(MIX_POLE_FAST),
        .OTA1_A0_FAST(OTA1_A0_FAST), .OTA2_A0_FAST(OTA2_A0_FAST),
        .TIA_RF_SLOW(TIA_RF_SLOW), .TIA_K2_SLOW(TIA_K2_SLOW), .TIA_K3_SLOW(TIA_K3_SLOW),
        .TIA_POLE_SLOW(TIA_POLE_SLOW), .MIX_GAIN_SLOW(MIX_GAIN_SLOW), .MIX_K3_SLOW(MIX_K3_SLOW),
        .MIX_K5_SLOW(MIX_K5_SLOW), .MIX_POLE_SLOW(MIX_POLE_SLOW),
        .OTA1_A0_SLOW(OTA1_A0_SLOW), .OTA2_A0_SLOW(OTA2_A0_SLOW)
    ) ranges (
        .speed(speed),
        .tia_rf(tia_rf), .tia_k2(tia_k2), .tia_k3(tia_k3), .tia_pole(tia_pole),
        .mix_gain(mix_gain), .mix_k3(mix_k3), .mix_k5(mix_k5), .mix_pole(mix_pole),
        .ota1_a0(ota1_a0), .ota2_a0(ota2_a0)
    );

    tia front (
        .tick(tick), .i_pd(i_pd), .r_f(tia_rf), .k2(tia_k2), .k3(tia_k3),
        .f_pole(tia_pole), .v_out(v_tia)
    );

    mixer demodulator (
        .tick(tick), .reference(reference), .v_in(v_tia), .g_mix(mix_gain),
        .k3(mix_k3), .k5(mix_k5), .f_pole(mix_pole), .v_out(v_mix)
    );

    clkgen phases (.clk(clk), .phi1(phi1), .phi2(phi2));

    bq #(
        .C_A(C_A), .C_B(C_B), .C_C(C_C), .C_D(C_D), .C_E(C_E), .C_G(C_G),
        .C_X1(C_X1), .C_X2(C_X2)
    ) filter (
        .phi1(phi1), .v_in(v_mix), .a0_1(ota1_a0), .a0_2(ota2_a0), .v1(v1), .v_out(v_out)
    );

    // hold the output about its common mode
    always @(v_out) begin
        outp = VCM_OUT + v_out/2.0;
        outn = VCM_OUT - v_out/2.0;
    end
endmodule
