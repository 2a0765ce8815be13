// ============================================================================
// pga_ctrl_reset_tb.sv  -  unknown controller outputs after reset
// ============================================================================

`timescale 1ns / 1ps

module pga_ctrl_reset_tb;

    localparam real PERIOD_NS    = 100.0;
    localparam int  UNITS        = 4;
    localparam int  RESET_CLOCKS = 4;
    localparam int  AFTER_CLOCKS = 56;     // past DONE at hold = 1
    localparam int  CLOCK_LIMIT  = 400;

    // -------------------------------------------------------------------------
    // Counting
    // -------------------------------------------------------------------------
    int checks, unknown, finished;

    function automatic string bit_name(input int index);
        case (index)
            0:       return "done";
            1:       return "strobe";
            2:       return "pout";
            3:       return "psense";
            4:       return "fcom";
            5:       return "fneg";
            6:       return "fpos";
            default: return $sformatf("sel[%0d]", index - 7);
        endcase
    endfunction

    function automatic void check_bits(input int unit, input string when,
                                       input logic [11:0] outputs);
        for (int index = 0; index < 12; index++) begin
            checks++;
            if ($isunknown(outputs[index])) begin
                unknown++;
                $display("FAIL unit %0d, %s at %0d ns: %s is %b", unit, when,
                         $time, bit_name(index), outputs[index]);
            end
        end
    endfunction

    task automatic summary;
        $display("unknown_after_reset = %0d", unknown);
        $display("checks = %0d", checks);
    endtask

    initial begin
        #(CLOCK_LIMIT * PERIOD_NS);
        $display("FAIL time limit of %0d clocks reached", CLOCK_LIMIT);
        unknown++;
        summary;
        $finish;
    end

    // -------------------------------------------------------------------------
    // Units
    // -------------------------------------------------------------------------
    // Each unit starts from power-up with its own controller, so that every
    // combination meets flops that have never been reset: units 0 and 1 hold
    // reset with the clock running, units 2 and 3 with it stopped, and the
    // odd units hold test_en high during reset.
    for (genvar unit = 0; unit < UNITS; unit++) begin : units
        localparam bit STOPPED = unit >= 2;
        localparam bit TEST_EN = unit % 2;

        logic       clk, clock_run, rst_n, test_en;
        logic [2:0] gain;
        logic [7:0] hold;
        logic [4:0] sel;
        logic       fpos, fneg, fcom, psense, pout, strobe, done;

        pga_ctrl ctrl (
            .clk(clk), .rst_n(rst_n), .test_en(test_en), .gain(gain), .hold(hold),
            .sel(sel), .fpos(fpos), .fneg(fneg), .fcom(fcom), .psense(psense),
            .pout(pout), .strobe(strobe), .done(done)
        );

        always begin
            #(PERIOD_NS / 2.0);
            if (clock_run)
                clk = !clk;
        end

        function automatic void sample(input string when);
            check_bits(unit, when, {sel, fpos, fneg, fcom, psense, pout, strobe, done});
        endfunction

        initial begin
            clk       = 1'b0;
            clock_run = !STOPPED;
            rst_n     = 1'b1;
            test_en   = 1'b1;
            gain      = 3'd5;
            hold      = 8'd1;

            // rst_n falls after time zero so that the edge is seen in any order
            // of the initial blocks
            #10;
            rst_n   = 1'b0;
            test_en = TEST_EN;
            repeat (RESET_CLOCKS) begin
                #(PERIOD_NS);
                sample("reset held");
            end

            // release just after a rising edge, or before the clock starts
            if (STOPPED) begin
                rst_n = 1'b1;
                #1;
                sample("reset released, clock stopped");
                clock_run = 1'b1;
            end else begin
                @(posedge clk);
                #1;
                rst_n = 1'b1;
            end
            repeat (AFTER_CLOCKS) begin
                @(negedge clk);
                sample($sformatf("test_en %b after reset", test_en));
            end

            // other test_en state
            test_en = !TEST_EN;
            repeat (AFTER_CLOCKS) begin
                @(negedge clk);
                sample($sformatf("test_en %b after reset", test_en));
            end
            finished++;
        end
    end

    initial begin
        checks   = 0;
        unknown  = 0;
        finished = 0;
        wait (finished == UNITS);
        summary;
        $finish;
    end

endmodule
