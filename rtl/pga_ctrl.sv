// ============================================================================
// pga_ctrl.sv  -  PGA gain decode and test-mode sequencer
// ============================================================================

`timescale 1ns / 1ps

module pga_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic [2:0] gain,
    input  logic [7:0] hold,
    output logic [4:0] sel,
    output logic       fpos,
    output logic       fneg,
    output logic       fcom,
    output logic       psense,
    output logic       pout,
    output logic       strobe,
    output logic       done
);

    // -------------------------------------------------------------------------
    // Sequencer states
    // -------------------------------------------------------------------------
    // Offset is read at code 4. The tester takes Vout(OFFSET_OUT) / G24 minus
    // Vsense(OFFSET_SENSE), with G24 the measured 24 dB gain, so the drop across
    // the force gates cancels.
    typedef enum logic [2:0] {
        IDLE         = 3'd0,
        OFFSET_OUT   = 3'd1,
        OFFSET_SENSE = 3'd2,
        P_SENSE      = 3'd3,
        P_OUT        = 3'd4,
        N_SENSE      = 3'd5,
        N_OUT        = 3'd6,
        DONE         = 3'd7
    } step_t;

    localparam logic [2:0] LAST_CODE = 3'd4;

    step_t      state_q, state_d;
    logic [2:0] code_q,  code_d;
    logic [10:0] count_q, count_d;

    logic       fpos_q, fneg_q, psense_q, pout_q, strobe_q, done_q;
    logic       state_last, enter_gap;
    logic [2:0] code;
    logic       seq_rst_n;

    // Low test_en clears the sequencer asynchronously, even with the clock
    // stopped, so that every test run starts from IDLE. Together with the
    // test_en terms in fcom and the decode, normal mode returns at once.
    assign seq_rst_n = rst_n & test_en;

    // -------------------------------------------------------------------------
    // State length
    // -------------------------------------------------------------------------
    // A state of code k lasts hold x 2^floor(k/2) clocks, and both OFFSET states
    // four times hold, because the higher codes settle more slowly with the
    // tester's pads on the outputs. hold = 0 counts as 256, so an OFFSET
    // state can last 1024 clocks, which needs the eleventh bit.
    function automatic logic [10:0] length_of(step_t state, logic [2:0] code,
                                              logic [7:0] base_hold);
        logic [10:0] base;
        base = (base_hold == 8'd0) ? 11'd256 : {3'b000, base_hold};
        if (state == OFFSET_OUT || state == OFFSET_SENSE)
            return base << 2;
        return base << code[2:1];
    endfunction

    // -------------------------------------------------------------------------
    // Next state
    // -------------------------------------------------------------------------
    assign state_last = (count_q == length_of(state_q, code_q, hold) - 11'd1);

    always_comb begin
        state_d = state_q;
        code_d  = code_q;

        case (state_q)
            IDLE:         state_d = OFFSET_OUT;
            OFFSET_OUT:   if (state_last) state_d = OFFSET_SENSE;
            OFFSET_SENSE: if (state_last) state_d = P_SENSE;
            P_SENSE:      if (state_last) state_d = P_OUT;
            P_OUT:        if (state_last) state_d = N_SENSE;
            N_SENSE:      if (state_last) state_d = N_OUT;
            N_OUT:        if (state_last) begin
                if (code_q == LAST_CODE) begin
                    state_d = DONE;
                end else begin
                    state_d = P_SENSE;
                    code_d  = code_q + 3'd1;
                end
            end
            DONE:         state_d = DONE;
        endcase

        if (state_q == IDLE || state_q == DONE || state_last)
            count_d = 11'd0;
        else
            count_d = count_q + 11'd1;
    end

    // -------------------------------------------------------------------------
    // Registered outputs
    // -------------------------------------------------------------------------
    // The first cycle of P_SENSE and N_SENSE follows a different force setting
    // (common, or the other polarity), so it keeps the ladder inputs on force_n
    // while the code and polarity change. With hold = 1 that gap is the whole
    // SENSE state, so its strobe reads the common pair while the OUT strobes
    // read the forced pair. No gain can be computed then. The hold that a
    // measurement needs is set by the pads' settling (Gatva PGA datasheet,
    // section 5).
    assign enter_gap = (state_d == P_SENSE || state_d == N_SENSE) && count_d == 11'd0;

    always_ff @(posedge clk or negedge seq_rst_n) begin
        if (!seq_rst_n) begin
            state_q  <= IDLE;
            code_q   <= 3'd0;
            count_q  <= 11'd0;
            fpos_q   <= 1'b0;
            fneg_q   <= 1'b0;
            psense_q <= 1'b0;
            pout_q   <= 1'b0;
            strobe_q <= 1'b0;
            done_q   <= 1'b0;
        end else begin
            state_q  <= state_d;
            code_q   <= code_d;
            count_q  <= count_d;
            fpos_q   <= !enter_gap && (state_d == P_SENSE || state_d == P_OUT);
            fneg_q   <= !enter_gap && (state_d == N_SENSE || state_d == N_OUT);
            psense_q <= state_d == OFFSET_SENSE || state_d == P_SENSE || state_d == N_SENSE;
            pout_q   <= state_d == OFFSET_OUT || state_d == P_OUT || state_d == N_OUT;
            strobe_q <= state_d != IDLE && state_d != DONE
                        && count_d == length_of(state_d, code_d, hold) - 11'd1;
            done_q   <= state_d == DONE;
        end
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------
    // Ladder inputs sit on force_n whenever test mode drives neither polarity.
    assign fpos   = fpos_q;
    assign fneg   = fneg_q;
    assign fcom   = test_en && !fpos_q && !fneg_q;
    assign psense = psense_q;
    assign pout   = pout_q;
    assign strobe = strobe_q;
    assign done   = done_q;

    // Gain decode, combinational so that normal mode needs no clock
    always_comb begin
        if (!test_en)
            code = gain;
        else if (state_q == P_SENSE || state_q == P_OUT || state_q == N_SENSE || state_q == N_OUT)
            code = code_q;
        else
            code = LAST_CODE;

        case (code)
            3'd0:    sel = 5'b00001;
            3'd1:    sel = 5'b00010;
            3'd2:    sel = 5'b00100;
            3'd3:    sel = 5'b01000;
            default: sel = 5'b10000;
        endcase
    end

endmodule
