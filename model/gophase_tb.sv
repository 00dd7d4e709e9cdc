// gophase model testbench
`timescale 1ns/1ps

module gophase_tb;
`include "gophase_params.svh"

    real fc, fclk, offset, t1, t2, t3, tavg, amp1, amp2, step;
    integer speed_arg;
    logic speed, reference, clk;
    real i_pd, outp, outn, v_out, t_s, amp, phase;
    real sum_dark, sum_small, sum_large, sum_cos, sum_sin, t_proj;
    real n_dark, n_small, n_large, n_proj;
    real v_dark, v_large, baseband;

    gophase #(
        .TIA_RF_FAST(TIA_RF_FAST), .TIA_K2_FAST(TIA_K2_FAST), .TIA_K3_FAST(TIA_K3_FAST),
        .TIA_POLE_FAST(TIA_POLE_FAST), .MIX_GAIN_FAST(MIX_GAIN_FAST), .MIX_K3_FAST(MIX_K3_FAST),
        .MIX_K5_FAST(MIX_K5_FAST), .MIX_POLE_FAST(MIX_POLE_FAST),
        .OTA1_A0_FAST(OTA1_A0_FAST), .OTA2_A0_FAST(OTA2_A0_FAST),
        .TIA_RF_SLOW(TIA_RF_SLOW), .TIA_K2_SLOW(TIA_K2_SLOW), .TIA_K3_SLOW(TIA_K3_SLOW),
        .TIA_POLE_SLOW(TIA_POLE_SLOW), .MIX_GAIN_SLOW(MIX_GAIN_SLOW), .MIX_K3_SLOW(MIX_K3_SLOW),
        .MIX_K5_SLOW(MIX_K5_SLOW), .MIX_POLE_SLOW(MIX_POLE_SLOW),
        .OTA1_A0_SLOW(OTA1_A0_SLOW), .OTA2_A0_SLOW(OTA2_A0_SLOW),
        .C_A(C_A), .C_B(C_B), .C_C(C_C), .C_D(C_D), .C_E(C_E), .C_G(C_G),
        .C_X1(C_X1), .C_X2(C_X2), .VCM_OUT(VCM_OUT)
    ) dut (
        .i_pd(i_pd), .reference(reference), .clk(clk), .speed(speed), .outp(outp), .outn(outn)
    );

    // read the run from the command line, times in seconds and amplitudes in uA
    initial begin
        if (!$value$plusargs("speed=%d", speed_arg)) speed_arg = 1;
        if (!$value$plusargs("fc=%f", fc)) fc = speed_arg ? 200.0e3 : 25.0e3;
        if (!$value$plusargs("fclk=%f", fclk)) fclk = 20.0*fc;
        if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
        if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
        if (!$value$plusargs("t1=%f", t1)) t1 = 40.0e-6;
        if (!$value$plusargs("t2=%f", t2)) t2 = 85.0e-6;
        if (!$value$plusargs("t3=%f", t3)) t3 = 130.0e-6;
        if (!$value$plusargs("tavg=%f", tavg)) tavg = 5.0e-6;
        if (!$value$plusargs("amp1=%f", amp1)) amp1 = 0.5;
        if (!$value$plusargs("amp2=%f", amp2)) amp2 = 5.0;
        if (!$value$plusargs("tproj=%f", t_proj)) t_proj = t2;
        speed = speed_arg ? 1'b1 : 1'b0;
        step = 1.0e9/(100.0*fclk);
    end

    // drive the reference and the clock, both rising at t = 0 like the bench sources
    initial begin
        reference = 1'b1;
        #(1.0e9/(2.0*fc));
        forever begin
            reference = ~reference;
            #(1.0e9/(2.0*fc));
        end
    end

    initial begin
        clk = 1'b1;
        #(1.0e9/(2.0*fclk));
        forever begin
            clk = ~clk;
            #(1.0e9/(2.0*fclk));
        end
    end

    // step the tone amplitude at t1 and t2 as the channel bench does, then accumulate the windows
    initial begin
        sum_dark = 0.0; sum_small = 0.0; sum_large = 0.0; sum_cos = 0.0; sum_sin = 0.0;
        n_dark = 0.0; n_small = 0.0; n_large = 0.0; n_proj = 0.0;
        i_pd = 0.0;
        #(step/2.0);
        while ($realtime*1.0e-9 < t3) begin
            t_s = $realtime*1.0e-9;
            if (t_s < t1) amp = 0.0;
            else if (t_s < t1 + 10.0e-9) amp = amp1*(t_s - t1)/10.0e-9;
            else if (t_s < t2) amp = amp1;
            else if (t_s < t2 + 10.0e-9) amp = amp1 + (amp2 - amp1)*(t_s - t2)/10.0e-9;
            else amp = amp2;
            i_pd = 1.0e-6*amp*(1.0 + $sin(2.0*3.141592653589793*(fc + offset)*t_s + phase));

            v_out = outp - outn;
            if (t_s >= t1 - tavg && t_s < t1) begin sum_dark += v_out; n_dark += 1.0; end
            if (t_s >= t2 - tavg && t_s < t2) begin sum_small += v_out; n_small += 1.0; end
            if (t_s >= t3 - tavg) begin sum_large += v_out; n_large += 1.0; end
            if (t_s >= t_proj) begin
                sum_cos += v_out*$cos(2.0*3.141592653589793*offset*t_s);
                sum_sin += v_out*$sin(2.0*3.141592653589793*offset*t_s);
                n_proj += 1.0;
            end
            #(step);
        end

        // report each figure whose windows hold samples
        if (n_large < 1.0) begin
            $display("gophase_tb error: the last window is empty");
            $fatal(1);
        end
        v_large = sum_large/n_large;
        $display("v_large = %.6g", v_large);
        if (n_dark >= 1.0) begin
            v_dark = sum_dark/n_dark;
            $display("dark_mv = %.6g", 1.0e3*v_dark);
            if (n_small >= 1.0)
                $display("conv_gain_db = %.6g", 20.0*$log10((sum_small/n_small - v_dark)/(amp1*1.0e-6)));
            $display("conv_gain_db = %.6g", 20.0*$log10((v_large - v_dark)/(amp2*1.0e-6)));
        end
        if (offset != 0.0 && n_proj >= 1.0) begin
            baseband = 2.0*$sqrt((sum_cos/n_proj)**2 + (sum_sin/n_proj)**2);
            $display("baseband_v = %.6g", baseband);
        end
        $finish;
    end
endmodule
