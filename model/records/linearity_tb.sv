// ============================================================================
// linearity_tb.sv  -  DC transfer of the model at every gain code
// ============================================================================

`timescale 1ns / 1ps
`include "pga_model_params.svh"

module linearity_tb;

    // ---- sweep ------------------------------------------------------------------
    // Output targets run outward from zero in 10 mV steps to 1.3 V differential,
    // past the clipping level, each one held 4 us. The settled points are the
    // same with the model's default 0.1 ns step, so 1 ns is used.
    localparam real    STEP_NS    = 1.0;
    localparam real    VCM        = 0.6;
    localparam real    INCREMENT  = 0.01;
    localparam integer POINTS     = 130;
    localparam real    DWELL_NS   = 4000.0;
    localparam real    REST_NS    = 200000.0;

    real  vdd, inp, inn, vcm, force_p, force_n;
    real  outp, outn, tp_p, tp_n;
    real  gain, middle;
    logic adc_samp;
    logic [4:0] sel;
    integer code, direction, point;
    string file_name;
    integer file;

    pga_model #(`PGA_MODEL_PARAMS, .STEP_NS(STEP_NS)) dut (
        .vdd(vdd), .inp(inp), .inn(inn), .vcm(vcm),
        .force_p(force_p), .force_n(force_n),
        .adc_samp(adc_samp), .sel(sel),
        .fpos(1'b0), .fneg(1'b0), .fcom(1'b0), .psense(1'b0), .pout(1'b0),
        .outp(outp), .outn(outn), .tp_p(tp_p), .tp_n(tp_n)
    );

    // ---- input pair -------------------------------------------------------------
    task automatic apply(input real differential);
        inp = VCM + differential / 2.0;
        inn = VCM - differential / 2.0;
    endtask

    // ---- one settled point ------------------------------------------------------
    task automatic hold(input real target);
        real vin;
        vin = target / gain;
        apply(vin);
        #(DWELL_NS / 2.0);
        middle = outp - outn;
        #(DWELL_NS / 2.0);
        $fdisplay(file, "%0d %.15e %.15e %.15e", code, vin, outp - outn,
                  outp - outn - middle);
    endtask

    initial begin
        vdd      = `PGA_MODEL_VDD;
        vcm      = VCM;
        force_p  = VCM;
        force_n  = VCM;
        adc_samp = 1'b1;
        sel      = 5'b00001;
        apply(0.0);
    end

    // ---- sweeps -----------------------------------------------------------------
    // Each half starts from zero after a long rest at zero input. The model's
    // loop states keep integrating while the output is clamped, so leaving the
    // clipped region takes tens of microseconds, and a sweep that started there
    // would carry that lag into the points just inside full scale.
    initial begin
        if (!$value$plusargs("out=%s", file_name))
            $fatal(1, "linearity_tb: no +out=FILE");
        file = $fopen(file_name, "w");
        if (file == 0)
            $fatal(1, "linearity_tb: cannot write %s", file_name);
        $fdisplay(file, "code vin vout drift");

        // events fall between model steps
        #(STEP_NS / 2.0);

        for (code = 0; code < 5; code = code + 1) begin
            sel  = 5'b00001 << code;
            gain = 10.0 ** (6.0 * code / 20.0);
            for (direction = 1; direction >= -1; direction = direction - 2) begin
                apply(0.0);
                #(REST_NS);
                for (point = (direction > 0) ? 0 : 1; point <= POINTS; point = point + 1)
                    hold(direction * point * INCREMENT);
            end
        end

        $fclose(file);
        $finish;
    end

endmodule
