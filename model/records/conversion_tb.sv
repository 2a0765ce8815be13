// ============================================================================
// conversion_tb.sv  -  model under SAR track and convert cycles
// ============================================================================

`timescale 1ns / 1ps
`include "pga_model_params.svh"

module conversion_tb;

    // ---- ADC cycle --------------------------------------------------------------
    // 500 kS/s: 1.2 us track (adc_samp high), 0.8 us convert. The samples move
    // by less than 0.05 LSB against the model's default 0.1 ns step.
    localparam real    STEP_NS     = 0.5;
    localparam real    TRACK_NS    = 1200.0;
    localparam real    CONVERT_NS  = 800.0;

    // ---- input at every code ----------------------------------------------------
    // One period of a 1 kHz full-scale sine, then full-scale steps that change
    // sign at the start of every track phase
    localparam real    VCM         = 0.6;
    localparam real    PI          = 3.14159265358979;
    localparam real    PEAK        = 0.5;
    localparam real    FREQ        = 1.0e3;
    localparam integer SINE_CYCLES = 500;
    localparam integer STEP_CYCLES = 100;
    localparam real    SETTLE_NS   = 20000.0;

    localparam integer SINE        = 0;
    localparam integer STEPS       = 1;

    real  vdd, inp, inn, vcm, force_p, force_n;
    real  outp, outn, tp_p, tp_n;
    real  gain, vin, level, start_ns, held, sample, departure, kick, finish_ns;
    logic adc_samp;
    logic [4:0] sel;
    integer code, part, cycle, shape;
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
        gain     = 1.0;
        shape    = STEPS;
        level    = 0.0;
        start_ns = 0.0;
        vin      = 0.0;
        inp      = VCM;
        inn      = VCM;
    end

    // ---- input pair -------------------------------------------------------------
    // Written half a step after each model step, and the cycle below a quarter
    // step after, so neither shares a time slot with the model.
    initial begin
        #(STEP_NS / 2.0);
        forever begin
            if (shape == SINE)
                vin = PEAK / gain * $sin(2.0 * PI * FREQ * ($realtime - start_ns) * 1.0e-9);
            else
                vin = level;
            inp = VCM + vin / 2.0;
            inn = VCM - vin / 2.0;
            #(STEP_NS);
        end
    end

    // ---- one track and convert cycle --------------------------------------------
    // The sample is the output on the last model step with adc_samp high. While
    // converting, the output's error from the nominal gain times the input is
    // followed, so that the sine's own motion drops out. The kick is its largest
    // departure from the error at the sample, and the residue the departure left
    // when tracking starts again.
    task automatic convert_cycle();
        adc_samp = 1'b1;
        #(TRACK_NS);
        held      = vin;
        sample    = outp - outn;
        adc_samp  = 1'b0;
        kick      = 0.0;
        finish_ns = $realtime + CONVERT_NS;
        while ($realtime < finish_ns - STEP_NS / 2.0) begin
            #(STEP_NS);
            departure = (outp - outn - gain * vin) - (sample - gain * held);
            if (departure > kick)
                kick = departure;
            if (-departure > kick)
                kick = -departure;
        end
        $fdisplay(file, "%0d %0d %.15e %.15e %.15e %.15e", code, part, held,
                  sample, kick, departure);
    endtask

    initial begin
        if (!$value$plusargs("out=%s", file_name))
            $fatal(1, "conversion_tb: no +out=FILE");
        file = $fopen(file_name, "w");
        if (file == 0)
            $fatal(1, "conversion_tb: cannot write %s", file_name);
        $fdisplay(file, "code part vin vout kick residue");

        #(STEP_NS / 4.0);

        for (code = 0; code < 5; code = code + 1) begin
            sel      = 5'b00001 << code;
            gain     = 10.0 ** (6.0 * code / 20.0);
            shape    = STEPS;
            level    = 0.0;
            adc_samp = 1'b1;
            #(SETTLE_NS);

            // sine
            part     = SINE;
            start_ns = $realtime + STEP_NS / 4.0;
            shape    = SINE;
            for (cycle = 0; cycle < SINE_CYCLES; cycle = cycle + 1)
                convert_cycle();

            // full-scale steps
            part  = STEPS;
            shape = STEPS;
            for (cycle = 0; cycle < STEP_CYCLES; cycle = cycle + 1) begin
                level = ((cycle % 2 == 0) ? PEAK : -PEAK) / gain;
                convert_cycle();
            end
        end

        $fclose(file);
        $finish;
    end

endmodule
