// ============================================================================
// spectrum_tb.sv  -  10 kHz sine through the model at 0 dB
// ============================================================================

`timescale 1ns / 1ps
`include "pga_model_params.svh"

module spectrum_tb;

    // ---- stimulus and record ----------------------------------------------------
    // 0.5 V differential peak, one period to settle, then 32 whole periods
    // sampled 200 times each. The model's default 0.1 ns step gives the same
    // figures, so 0.5 ns is used.
    localparam real    STEP_NS   = 0.5;
    localparam real    VCM       = 0.6;
    localparam real    PI        = 3.14159265358979;
    localparam real    FREQ      = 10.0e3;
    localparam real    PEAK      = 0.5;
    localparam integer PERIODS   = 32;
    localparam integer SAMPLES   = 200;
    localparam real    PERIOD_NS = 1.0e9 / FREQ;
    localparam real    SETTLE_NS = PERIOD_NS;

    real  vdd, inp, inn, vcm, force_p, force_n;
    real  outp, outn, tp_p, tp_n;
    real  vin;
    logic adc_samp;
    logic [4:0] sel;
    integer index;
    string file_name;
    integer file;

    pga_model #(`PGA_MODEL_PARAMS, .STEP_NS(STEP_NS)) dut (
        .vdd(vdd), .inp(inp), .inn(inn), .vcm(vcm),
        .force_p(force_p), .force_n(force_n),
        .adc_samp(adc_samp), .sel(sel),
        .fpos(1'b0), .fneg(1'b0), .fcom(1'b0), .psense(1'b0), .pout(1'b0),
        .outp(outp), .outn(outn), .tp_p(tp_p), .tp_n(tp_n)
    );

    initial begin
        vdd      = `PGA_MODEL_VDD;
        vcm      = VCM;
        force_p  = VCM;
        force_n  = VCM;
        adc_samp = 1'b1;
        sel      = 5'b00001;
        inp      = VCM;
        inn      = VCM;
    end

    // ---- input sine -------------------------------------------------------------
    // Updated half a step after each model step, so the model never reads an
    // input written in the same time slot.
    initial begin
        #(STEP_NS / 2.0);
        forever begin
            vin = PEAK * $sin(2.0 * PI * FREQ * $realtime * 1.0e-9);
            inp = VCM + vin / 2.0;
            inn = VCM - vin / 2.0;
            #(STEP_NS);
        end
    end

    // ---- output difference ------------------------------------------------------
    initial begin
        if (!$value$plusargs("out=%s", file_name))
            $fatal(1, "spectrum_tb: no +out=FILE");
        file = $fopen(file_name, "w");
        if (file == 0)
            $fatal(1, "spectrum_tb: cannot write %s", file_name);
        $fdisplay(file, "time v");

        #(SETTLE_NS + STEP_NS / 4.0);
        for (index = 0; index < PERIODS * SAMPLES; index = index + 1) begin
            $fdisplay(file, "%.12e %.15e", $realtime * 1.0e-9, outp - outn);
            #(PERIOD_NS / SAMPLES);
        end

        $fclose(file);
        $finish;
    end

endmodule
