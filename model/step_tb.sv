// ============================================================================
// step_tb.sv  -  full-scale step of the model at one code
// ============================================================================

`timescale 1ns / 1ps
`include "pga_model_params.svh"

module step_tb;

    // ---- stimulus as in the transistor step -------------------------------------
    // step at 1.5 us with a 1 ns edge, ADC tracking; +code, +swing (each
    // input's half step, V) and +end_ns select the case, 0 dB by default
    localparam real T_STEP_NS   = 1500.0;
    localparam real T_SAVE_NS   = 1400.0;
    localparam real SAVE_NS     = 0.5;

    // The transistor deck starts from its operating point, with the ADC and
    // keeper capacitors charged to the output, but the model's states start
    // at zero. The model therefore runs this long ahead of the deck's time 0,
    // with the ADC tracking throughout, and the record is written in the
    // deck's time. A switch event in the model at 1 us would share charge
    // with a capacitor held at 0 V and ring into the 24 dB step.
    localparam real T_RUN_IN_NS = 20000.0;

    integer code;
    real    swing, end_ns;

    real  vdd, inp, inn, vcm, force_p, force_n;
    real  outp, outn, tp_p, tp_n;
    logic adc_samp;
    logic [4:0] sel;
    string file_name;
    integer file;

    pga_model #(`PGA_MODEL_PARAMS) dut (
        .vdd(vdd), .inp(inp), .inn(inn), .vcm(vcm),
        .force_p(force_p), .force_n(force_n),
        .adc_samp(adc_samp), .sel(sel),
        .fpos(1'b0), .fneg(1'b0), .fcom(1'b0), .psense(1'b0), .pout(1'b0),
        .outp(outp), .outn(outn), .tp_p(tp_p), .tp_n(tp_n)
    );

    initial begin
        if (!$value$plusargs("code=%d", code))
            code = 0;
        if (!$value$plusargs("swing=%f", swing))
            swing = 0.25;
        if (!$value$plusargs("end_ns=%f", end_ns))
            end_ns = 4000.0;
        if (code < 0 || code > 4 || swing <= 0.0 || end_ns <= T_STEP_NS)
            $fatal(1, "step_tb: bad +code, +swing or +end_ns");
        vdd      = `PGA_MODEL_VDD;
        vcm      = 0.6;
        force_p  = 0.6;
        force_n  = 0.6;
        inp      = 0.6 - swing;
        inn      = 0.6 + swing;
        adc_samp = 1'b1;
        sel      = 5'b00001 << code;
    end

    // input edge
    initial begin
        #(T_RUN_IN_NS + T_STEP_NS);
        repeat (10) begin
            #0.1;
            inp = inp + swing / 5.0;
            inn = inn - swing / 5.0;
        end
    end

    // output difference
    initial begin
        if (!$value$plusargs("out=%s", file_name))
            $fatal(1, "step_tb: no +out=FILE");
        file = $fopen(file_name, "w");
        if (file == 0)
            $fatal(1, "step_tb: cannot write %s", file_name);
        $fdisplay(file, "time v");
        #(T_RUN_IN_NS + T_SAVE_NS);
        while ($realtime - T_RUN_IN_NS < end_ns) begin
            $fdisplay(file, "%.6e %.9e", ($realtime - T_RUN_IN_NS) * 1e-9, outp - outn);
            #(SAVE_NS);
        end
        $fclose(file);
        $finish;
    end

endmodule
