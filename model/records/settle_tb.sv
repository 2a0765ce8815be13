// ============================================================================
// settle_tb.sv  -  model settling at each code, code change, overload
// ============================================================================

`timescale 1ns / 1ps
`include "pga_model_params.svh"

module settle_tb;

    // ---- record -----------------------------------------------------------------
    // +case=code0 .. code4: full-scale output step at 1.5 us
    // +case=up, down: code 0 to 4 and back at 1.5 us with 25 mV at the input
    // +case=overload: code 4, input at twice full scale from 0.5 us to
    //                 1.5 us, then back to zero
    localparam real T_EVENT_NS = 1500.0;
    localparam real T_END_NS   = 5000.0;
    localparam real T_SAVE_NS  = 1400.0;
    localparam real SAVE_NS    = 0.5;

    real  vdd, inp, inn, vcm, force_p, force_n;
    real  outp, outn, tp_p, tp_n;
    real  gain, level_from, level_to;
    logic adc_samp;
    logic [4:0] sel;
    string file_name, name;
    integer file, code;

    pga_model #(`PGA_MODEL_PARAMS) dut (
        .vdd(vdd), .inp(inp), .inn(inn), .vcm(vcm),
        .force_p(force_p), .force_n(force_n),
        .adc_samp(adc_samp), .sel(sel),
        .fpos(1'b0), .fneg(1'b0), .fcom(1'b0), .psense(1'b0), .pout(1'b0),
        .outp(outp), .outn(outn), .tp_p(tp_p), .tp_n(tp_n)
    );

    // differential input about vcm
    task automatic drive(input real difference);
        inp = 0.6 + difference / 2.0;
        inn = 0.6 - difference / 2.0;
    endtask

    // nominal gain of a code, 6 dB a step
    function automatic real nominal(input integer k);
        return 10.0 ** (6.0 * k / 20.0);
    endfunction

    initial begin
        vdd      = `PGA_MODEL_VDD;
        vcm      = 0.6;
        force_p  = 0.6;
        force_n  = 0.6;
        adc_samp = 1'b1;
        if (!$value$plusargs("case=%s", name))
            $fatal(1, "settle_tb: no +case=NAME");
        if (!$value$plusargs("out=%s", file_name))
            $fatal(1, "settle_tb: no +out=FILE");

        // ---- before the event ---------------------------------------------------
        code = -1;
        for (int k = 0; k <= 4; k++)
            if (name == $sformatf("code%0d", k))
                code = k;
        if (code >= 0) begin
            gain   = nominal(code);
            sel    = 5'b00001 << code;
            level_from = -0.5 / gain;
            level_to  = 0.5 / gain;
        end else if (name == "up") begin
            sel    = 5'b00001;
            level_from = 0.025;
            level_to  = 0.025;
        end else if (name == "down") begin
            sel    = 5'b10000;
            level_from = 0.025;
            level_to  = 0.025;
        end else if (name == "overload") begin
            sel    = 5'b10000;
            level_from = 0.0;
            level_to  = 0.0;
        end else begin
            $fatal(1, "settle_tb: unknown case %s", name);
        end
        drive(level_from);

        // ---- event ----------------------------------------------------------------
        if (name == "overload") begin
            #500.0 drive(2.0 / nominal(4));
            #(T_EVENT_NS - 500.0) drive(level_to);
        end else begin
            #(T_EVENT_NS);
            drive(level_to);
            if (name == "up")   sel = 5'b10000;
            if (name == "down") sel = 5'b00001;
        end
    end

    // output difference
    initial begin
        #0.05;
        file = $fopen(file_name, "w");
        if (file == 0)
            $fatal(1, "settle_tb: cannot write %s", file_name);
        $fdisplay(file, "time v");
        #(T_SAVE_NS);
        while ($realtime < T_END_NS) begin
            $fdisplay(file, "%.6e %.9e", $realtime * 1e-9, outp - outn);
            #(SAVE_NS);
        end
        $fclose(file);
        $finish;
    end

endmodule
