// ============================================================================
// pga_ctrl_tb.sv  -  self-checking test-mode bench, controller and model
// ============================================================================

`timescale 1ns / 1ps
`include "pga_model_params.svh"

module pga_ctrl_tb;

    // -------------------------------------------------------------------------
    // Tester settings
    // -------------------------------------------------------------------------
    localparam real PERIOD_NS      = 100.0;     // 10 MHz tester clock
    localparam real VCM            = 0.6;
    localparam real FORCE_SWING    = 0.02;      // force_p and force_n about vcm
    localparam real INPUT_SWING    = 0.02;      // normal-mode differential input
    localparam real MODEL_STEP_NS  = 1.0;
    localparam real OFFSET_V       = 3.0e-3;    // V_OS put into the model
    localparam real SETTLE_NS      = 5000.0;    // normal-mode output settling
    localparam real GAIN_TOL_DB    = 0.01;
    localparam real NOMINAL_TOL_DB = 0.1;
    localparam real OFFSET_TOL_V   = 5.0e-6;
    localparam int  READINGS       = 22;
    localparam int  DONE_CYCLES    = 8;         // DONE clocks checked per run
    localparam int  CLOCK_LIMIT    = 30000;

    // -------------------------------------------------------------------------
    // Controller and model
    // -------------------------------------------------------------------------
    logic       clk, rst_n, test_en;
    logic [2:0] gain;
    logic [7:0] hold;
    logic [4:0] sel;
    logic       fpos, fneg, fcom, psense, pout, strobe, done;

    real  vdd, inp, inn, vcm, force_p, force_n;
    real  outp, outn, tp_p, tp_n;
    logic adc_samp;

    pga_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .test_en(test_en), .gain(gain), .hold(hold),
        .sel(sel), .fpos(fpos), .fneg(fneg), .fcom(fcom), .psense(psense),
        .pout(pout), .strobe(strobe), .done(done)
    );

    pga_model #(`PGA_MODEL_PARAMS, .STEP_NS(MODEL_STEP_NS)) model (
        .vdd(vdd), .inp(inp), .inn(inn), .vcm(vcm),
        .force_p(force_p), .force_n(force_n),
        .adc_samp(adc_samp), .sel(sel),
        .fpos(fpos), .fneg(fneg), .fcom(fcom), .psense(psense), .pout(pout),
        .outp(outp), .outn(outn), .tp_p(tp_p), .tp_n(tp_n)
    );

    // A non-zero offset, so that the offset reading is checked against a value
    defparam model.V_OS = OFFSET_V;

    // -------------------------------------------------------------------------
    // Clock
    // -------------------------------------------------------------------------
    // The clock stops at whatever level it has when clock_run falls.
    logic clock_run;
    int   edges;

    always begin
        #(PERIOD_NS / 2.0);
        if (clock_run)
            clk = !clk;
    end

    always @(posedge clk)
        edges++;

    // -------------------------------------------------------------------------
    // Check counting
    // -------------------------------------------------------------------------
    int    checks, failures;
    int    case_checks, case_failures;
    string case_name;

    function automatic void check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", case_name, what);
        end
    endfunction

    task automatic begin_case(input string name);
        case_name     = name;
        case_checks   = checks;
        case_failures = failures;
    endtask

    task automatic end_case;
        $display("case %-22s checks %6d  failures %0d", case_name,
                 checks - case_checks, failures - case_failures);
    endtask

    task automatic summary;
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
    endtask

    initial begin
        #(CLOCK_LIMIT * PERIOD_NS);
        check(1'b0, $sformatf("time limit of %0d clocks reached", CLOCK_LIMIT));
        summary;
        $finish;
    end

    // -------------------------------------------------------------------------
    // Expected sequence
    // -------------------------------------------------------------------------
    typedef enum int {
        IDLE, OFFSET_OUT, OFFSET_SENSE, P_SENSE, P_OUT, N_SENSE, N_OUT, DONE
    } phase_t;

    localparam int PLAN_SIZE = 24;

    phase_t plan_phase  [0:PLAN_SIZE-1];
    int     plan_code   [0:PLAN_SIZE-1];
    int     plan_start  [0:PLAN_SIZE-1];
    int     plan_length [0:PLAN_SIZE-1];    // 0 for DONE, which never ends
    int     plan_count;
    int     plan_hold;

    // hold multiple of a code's states
    function automatic int scale_of(input int code);
        case (code)
            0, 1:    return 1;
            2, 3:    return 2;
            default: return 4;
        endcase
    endfunction

    function automatic void plan_add(input phase_t phase, input int code,
                                     input int length);
        plan_phase[plan_count]  = phase;
        plan_code[plan_count]   = code;
        plan_length[plan_count] = length;
        plan_start[plan_count]  = plan_count == 0 ? 0
            : plan_start[plan_count - 1] + plan_length[plan_count - 1];
        plan_count++;
    endfunction

    task automatic make_plan(input int hold_value);
        int unit;
        unit       = hold_value == 0 ? 256 : hold_value;
        plan_hold  = hold_value;
        plan_count = 0;
        plan_add(IDLE, 4, 1);
        plan_add(OFFSET_OUT, 4, 4 * unit);
        plan_add(OFFSET_SENSE, 4, 4 * unit);
        for (int code = 0; code <= 4; code++) begin
            plan_add(P_SENSE, code, scale_of(code) * unit);
            plan_add(P_OUT,   code, scale_of(code) * unit);
            plan_add(N_SENSE, code, scale_of(code) * unit);
            plan_add(N_OUT,   code, scale_of(code) * unit);
        end
        plan_add(DONE, 4, 0);
    endtask

    function automatic int entry_at(input int cycle);
        for (int index = 0; index < plan_count - 1; index++)
            if (cycle < plan_start[index] + plan_length[index])
                return index;
        return plan_count - 1;
    endfunction

    function automatic int last_of(input int index);
        return plan_start[index] + plan_length[index] - 1;
    endfunction

    function automatic string label(input int index);
        case (plan_phase[index])
            IDLE:         return "IDLE";
            OFFSET_OUT:   return "OFFSET_OUT";
            OFFSET_SENSE: return "OFFSET_SENSE";
            P_SENSE:      return $sformatf("P_SENSE code %0d", plan_code[index]);
            P_OUT:        return $sformatf("P_OUT code %0d", plan_code[index]);
            N_SENSE:      return $sformatf("N_SENSE code %0d", plan_code[index]);
            N_OUT:        return $sformatf("N_OUT code %0d", plan_code[index]);
            default:      return "DONE";
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // Output checks
    // -------------------------------------------------------------------------
    function automatic logic [4:0] decode(input logic [2:0] value);
        return value > 3'd4 ? 5'b10000 : 5'b00001 << value;
    endfunction

    function automatic bit one_hot(input logic [4:0] value);
        return !$isunknown(value) && $onehot(value);
    endfunction

    task automatic check_test_cycle(input int cycle);
        int         index, code;
        phase_t     phase;
        bit         first, last, gap;
        logic [4:0] want_sel;
        logic       want_fpos, want_fneg, want_fcom, want_sense, want_out;
        logic       want_strobe;
        string      where;

        index = entry_at(cycle);
        phase = plan_phase[index];
        code  = plan_code[index];
        first = cycle == plan_start[index];
        last  = phase != DONE && cycle == last_of(index);
        gap   = first && (phase == P_SENSE || phase == N_SENSE);
        where = $sformatf("hold %0d cycle %0d (%s)", plan_hold, cycle, label(index));

        want_fpos   = !gap && (phase == P_SENSE || phase == P_OUT);
        want_fneg   = !gap && (phase == N_SENSE || phase == N_OUT);
        want_sense  = phase == OFFSET_SENSE || phase == P_SENSE || phase == N_SENSE;
        want_out    = phase == OFFSET_OUT || phase == P_OUT || phase == N_OUT;
        want_strobe = last && phase != IDLE;

        // code and force of IDLE and DONE are free, with no polarity forced
        if (phase == IDLE || phase == DONE) begin
            check(one_hot(sel), $sformatf("%s: sel %b is not one-hot", where, sel));
        end else begin
            want_sel  = (phase == OFFSET_OUT || phase == OFFSET_SENSE)
                        ? 5'b10000 : 5'b00001 << code;
            want_fcom = !want_fpos && !want_fneg;
            check(sel === want_sel,
                  $sformatf("%s: sel %b, expected %b", where, sel, want_sel));
            check(fcom === want_fcom,
                  $sformatf("%s: fcom %b, expected %b", where, fcom, want_fcom));
        end
        check(fpos === want_fpos,
              $sformatf("%s: fpos %b, expected %b", where, fpos, want_fpos));
        check(fneg === want_fneg,
              $sformatf("%s: fneg %b, expected %b", where, fneg, want_fneg));
        check(psense === want_sense,
              $sformatf("%s: psense %b, expected %b", where, psense, want_sense));
        check(pout === want_out,
              $sformatf("%s: pout %b, expected %b", where, pout, want_out));
        check(strobe === want_strobe,
              $sformatf("%s: strobe %b, expected %b", where, strobe, want_strobe));
        check(done === (phase == DONE),
              $sformatf("%s: done %b, expected %b", where, done, phase == DONE));
    endtask

    // normal mode, sequencer held
    task automatic check_normal(input string where);
        logic [4:0] want_sel;
        want_sel = decode(gain);
        check(sel === want_sel,
              $sformatf("%s: gain %0d gives sel %b, expected %b", where, gain,
                        sel, want_sel));
        check({fpos, fneg, fcom} === 3'b000,
              $sformatf("%s: force gates fpos fneg fcom = %b", where,
                        {fpos, fneg, fcom}));
        check({psense, pout} === 2'b00,
              $sformatf("%s: pads not open, psense pout = %b", where,
                        {psense, pout}));
        check({strobe, done} === 2'b00,
              $sformatf("%s: strobe done = %b", where, {strobe, done}));
    endtask

    // reset held in test mode, sequencer in IDLE
    task automatic check_cleared(input string where);
        check(one_hot(sel), $sformatf("%s: sel %b is not one-hot", where, sel));
        check({fpos, fneg} === 2'b00,
              $sformatf("%s: fpos fneg = %b", where, {fpos, fneg}));
        check({psense, pout} === 2'b00,
              $sformatf("%s: pads not open, psense pout = %b", where,
                        {psense, pout}));
        check({strobe, done} === 2'b00,
              $sformatf("%s: strobe done = %b", where, {strobe, done}));
    endtask

    // -------------------------------------------------------------------------
    // Gains of the model
    // -------------------------------------------------------------------------
    function automatic real tap_of(input int code);
        case (code)
            0:       return model.TAP_0;
            1:       return model.TAP_1;
            2:       return model.TAP_2;
            3:       return model.TAP_3;
            default: return model.TAP_4;
        endcase
    endfunction

    function automatic real model_gain(input int code);
        real tap;
        tap = tap_of(code);
        return (1.0 - tap) / tap / (1.0 + 1.0 / (tap * model.A0));
    endfunction

    function automatic real db(input real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // -------------------------------------------------------------------------
    // Test sequence with the tester's pad readings
    // -------------------------------------------------------------------------
    real reading [0:READINGS-1];
    int  strobes;

    // Starts from a held sequencer, releases it just after a rising edge and
    // checks every clock until stop_cycle, or to DONE_CYCLES into DONE when
    // stop_cycle is negative. It returns in the middle of the last clock.
    task automatic run_sequence(input int hold_value, input int stop_cycle,
                                input bit read_pads);
        int last_cycle;
        make_plan(hold_value);
        hold       = hold_value[7:0];
        last_cycle = stop_cycle >= 0 ? stop_cycle
                     : plan_start[plan_count - 1] + DONE_CYCLES - 1;
        strobes    = 0;

        @(posedge clk);
        #1;
        test_en = 1'b1;
        rst_n   = 1'b1;

        for (int cycle = 0; cycle <= last_cycle; cycle++) begin
            @(negedge clk);
            check_test_cycle(cycle);
            if (read_pads && strobe === 1'b1) begin
                if (strobes < READINGS)
                    reading[strobes] = tp_p - tp_n;
                strobes++;
            end

            // gain is ignored in test mode
            gain = gain + 3'd1;
        end
    endtask

    task automatic check_readings;
        real gains [0:4];
        real   offset, want_offset, sense_divider, error_db;
        string line;

        check(strobes == READINGS,
              $sformatf("hold %0d: %0d strobes read, expected %0d", plan_hold,
                        strobes, READINGS));
        if (strobes != READINGS)
            return;

        for (int code = 0; code <= 4; code++) begin
            gains[code] = (reading[3 + 4 * code] - reading[5 + 4 * code])
                          / (reading[2 + 4 * code] - reading[4 + 4 * code]);
            error_db = db(gains[code]) - db(model_gain(code));
            line = $sformatf("hold %0d code %0d: gain %.5f dB, model %.5f dB",
                             plan_hold, code, db(gains[code]),
                             db(model_gain(code)));
            $display("%s", line);
            check(magnitude(error_db) <= GAIN_TOL_DB, line);
            check(magnitude(db(gains[code]) - 6.0 * code) <= NOMINAL_TOL_DB,
                  $sformatf("hold %0d code %0d: gain %.5f dB, nominal %0d dB",
                            plan_hold, code, db(gains[code]), 6 * code));
        end

        // The expected reading is the model's own DC solution at code 4, V_OS
        // over 1 - TAP_4 seen through the sense pad's divider. Pad settling
        // leaves far less than 1 uV. OFFSET_TOL_V is about the error that a
        // code-4 gain at the edge of its 0.01 dB (0.12 %) tolerance would give
        // on the 3 mV reading.
        offset = reading[0] / gains[4] - reading[1];
        sense_divider = model.R_TESTER / (model.R_TESTER + model.R_SENSE);
        want_offset = OFFSET_V * model.A0 * sense_divider
                      / (model.A0 * (1.0 - model.TAP_4)
                         - model.R_OUT / model.R_LADDER);
        line = $sformatf("hold %0d: offset %.6f mV, expected %.6f mV",
                         plan_hold, offset * 1e3, want_offset * 1e3);
        $display("%s", line);
        check(magnitude(offset - want_offset) <= OFFSET_TOL_V, line);
    endtask

    // -------------------------------------------------------------------------
    // Interruptions
    // -------------------------------------------------------------------------
    // Both are applied halfway through a clock, just after run_sequence's
    // check, and held for two more clocks.
    task automatic assert_reset(input string where);
        #5;
        rst_n = 1'b0;
        #1;
        check_cleared($sformatf("reset in %s", where));
        repeat (2) begin
            @(negedge clk);
            check_cleared($sformatf("reset held after %s", where));
        end
    endtask

    task automatic drop_test_en(input string where);
        #5;
        test_en = 1'b0;
        #1;
        check_normal($sformatf("test_en dropped in %s", where));
        repeat (2) begin
            @(negedge clk);
            check_normal($sformatf("test_en low after %s", where));
            gain = gain + 3'd3;
        end
    endtask

    function automatic string place(input int cycle);
        return $sformatf("hold %0d cycle %0d (%s)", plan_hold, cycle,
                         label(entry_at(cycle)));
    endfunction

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    // Normal mode with the clock stopped, low for codes 0 to 3 and high for 4
    // to 7. The gain is taken from a positive and a negative input step so
    // that the offset cancels.
    task automatic normal_stopped_clock;
        int    edges_then;
        real   high_out, low_out, measured, expected;
        string line;

        begin_case("normal_stopped_clock");
        test_en = 1'b0;
        for (int value = 0; value < 8; value++) begin
            if (value == 0)
                @(negedge clk);
            else if (value == 4) begin
                clock_run = 1'b1;
                @(posedge clk);
            end
            clock_run = 1'b0;
            #1;
            edges_then = edges;

            gain = value[2:0];
            #1;
            check_normal($sformatf("clock stopped %s", clk ? "high" : "low"));

            inp = VCM + INPUT_SWING / 2.0;
            inn = VCM - INPUT_SWING / 2.0;
            #(SETTLE_NS);
            high_out = outp - outn;
            inp = VCM - INPUT_SWING / 2.0;
            inn = VCM + INPUT_SWING / 2.0;
            #(SETTLE_NS);
            low_out  = outp - outn;
            measured = (high_out - low_out) / (2.0 * INPUT_SWING);
            expected = model_gain(value > 4 ? 4 : value);
            line = $sformatf("gain %0d: output gain %.5f dB, model %.5f dB",
                             value, db(measured), db(expected));
            $display("%s", line);
            check(magnitude(db(measured) - db(expected)) <= GAIN_TOL_DB, line);
            check(edges == edges_then,
                  $sformatf("gain %0d: clock moved while stopped", value));
            check_normal($sformatf("gain %0d settled", value));
        end

        inp       = VCM;
        inn       = VCM;
        clock_run = 1'b1;
        repeat (2) @(negedge clk);
        check_normal("clock restarted");
        end_case;
    endtask

    task automatic whole_sequence(input int hold_value, input bit read_pads);
        begin_case($sformatf("sequence_hold_%0d", hold_value));
        run_sequence(hold_value, -1, read_pads);
        if (read_pads)
            check_readings;
        assert_reset(place(plan_start[plan_count - 1] + DONE_CYCLES - 1));
        end_case;
    endtask

    // Reset in the first and last clock of every state, each followed by a
    // restart that is checked up to the next reset
    task automatic reset_every_state(input int hold_value);
        begin_case("reset_every_state");
        make_plan(hold_value);
        for (int index = 0; index < PLAN_SIZE; index++) begin
            for (int end_side = 0; end_side < 2; end_side++) begin
                int stop;
                if (plan_phase[index] == DONE)
                    stop = plan_start[index] + 3 * end_side;
                else if (end_side == 1 && plan_length[index] == 1)
                    continue;
                else
                    stop = end_side ? last_of(index) : plan_start[index];
                run_sequence(hold_value, stop, 1'b0);
                assert_reset(place(stop));
            end
        end
        run_sequence(hold_value, -1, 1'b0);
        assert_reset(place(plan_start[plan_count - 1] + DONE_CYCLES - 1));
        end_case;
    endtask

    // test_en dropped at a few places, once with the clock stopped, and
    // raised again for a checked restart
    task automatic test_en_drop(input int hold_value);
        int stops [0:4];
        int edges_then;

        begin_case("test_en_drop");
        make_plan(hold_value);
        stops[0] = plan_start[1] + 2;               // OFFSET_OUT
        stops[1] = plan_start[3 + 4 * 2];           // gap of P_SENSE code 2
        stops[2] = last_of(6 + 4 * 3);              // N_OUT code 3, strobe
        stops[3] = plan_start[4 + 4 * 4] + 5;       // P_OUT code 4
        stops[4] = plan_start[PLAN_SIZE - 1] + 2;   // DONE
        for (int k = 0; k < 5; k++) begin
            run_sequence(hold_value, stops[k], 1'b0);
            drop_test_en(place(stops[k]));
        end

        // clock stopped low in N_SENSE code 1, so the drop alone clears
        run_sequence(hold_value, plan_start[5 + 4 * 1] + 1, 1'b0);
        clock_run  = 1'b0;
        edges_then = edges;
        #5;
        test_en = 1'b0;
        #1;
        check_normal("test_en dropped with the clock stopped");
        #(3 * PERIOD_NS);
        check_normal("test_en low with the clock stopped");
        check(edges == edges_then, "clock moved while stopped");
        clock_run = 1'b1;
        @(negedge clk);
        check_normal("clock restarted with test_en low");

        run_sequence(hold_value, -1, 1'b0);
        drop_test_en(place(plan_start[plan_count - 1] + DONE_CYCLES - 1));
        end_case;
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin
        checks    = 0;
        failures  = 0;
        edges     = 0;
        case_name = "start";

        vdd      = `PGA_MODEL_VDD;
        vcm      = VCM;
        inp      = VCM;
        inn      = VCM;
        force_p  = VCM + FORCE_SWING;
        force_n  = VCM - FORCE_SWING;
        adc_samp = 1'b1;

        clk       = 1'b0;
        clock_run = 1'b1;
        rst_n     = 1'b0;
        test_en   = 1'b0;
        gain      = 3'd0;
        hold      = 8'd2;
        repeat (4) @(negedge clk);

        normal_stopped_clock;
        whole_sequence(1, 1'b0);
        whole_sequence(2, 1'b0);
        whole_sequence(3, 1'b0);
        whole_sequence(32, 1'b1);
        whole_sequence(0, 1'b1);
        reset_every_state(2);
        test_en_drop(3);

        summary;
        $finish;
    end

endmodule
