// Range selection
`timescale 1ns/1ps

// The speed pin sets every OTA bias, and with it each block's measured parameters.
module bias #(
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
    parameter real OTA2_A0_SLOW = 2000.0
) (
    input  logic speed,
    output real  tia_rf,
    output real  tia_k2,
    output real  tia_k3,
    output real  tia_pole,
    output real  mix_gain,
    output real  mix_k3,
    output real  mix_k5,
    output real  mix_pole,
    output real  ota1_a0,
    output real  ota2_a0
);
    assign tia_rf = speed ? TIA_RF_FAST   : TIA_RF_SLOW;
    assign tia_k2 = speed ? TIA_K2_FAST   : TIA_K2_SLOW;
    assign tia_k3 = speed ? TIA_K3_FAST   : TIA_K3_SLOW;
    assign tia_pole = speed ? TIA_POLE_FAST : TIA_POLE_SLOW;
    assign mix_gain = speed ? MIX_GAIN_FAST : MIX_GAIN_SLOW;
    assign mix_k3 = speed ? MIX_K3_FAST   : MIX_K3_SLOW;
    assign mix_k5 = speed ? MIX_K5_FAST   : MIX_K5_SLOW;
    assign mix_pole = speed ? MIX_POLE_FAST : MIX_POLE_SLOW;
    assign ota1_a0 = speed ? OTA1_A0_FAST  : OTA1_A0_SLOW;
    assign ota2_a0 = speed ? OTA2_A0_FAST  : OTA2_A0_SLOW;
endmodule
