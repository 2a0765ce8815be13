// ============================================================================
// pga_model.sv  -  real-number model of the PGA
// ============================================================================

`timescale 1ns / 1ps

module pga_model #(
    // ---- ladder, per side ------------------------------------------------------
    parameter real TAP_0     = 0.0,     // tap position from the input end, code 0
    parameter real TAP_1     = 0.0,
    parameter real TAP_2     = 0.0,
    parameter real TAP_3     = 0.0,
    parameter real TAP_4     = 0.0,
    parameter real R_LADDER  = 0.0,     // input end to output end, ohm

    // ---- OTA with the ladder as load -------------------------------------------
    parameter real A0        = 0.0,     // open-loop DC gain
    parameter real F_P1      = 0.0,     // dominant pole, Hz
    parameter real F_Z       = 0.0,     // Rc zero, Hz
    parameter real F_Z2      = 0.0,     // higher zero, Hz, 0 for none
    parameter real F_P3      = 0.0,     // higher poles, Hz
    parameter real F_P4      = 0.0,     // 0 for none
    parameter real R_OUT     = 0.0,     // output node resistance, ohm
    parameter real C_OUT     = 0.0,     // output node capacitance without load, F
    parameter real C_IN      = 0.0,     // OTA input node capacitance, F
    parameter real GM1       = 0.0,     // input device transconductance, S
    parameter real I_TAIL    = 0.0,     // first-stage tail current, A
    parameter real V_OS      = 0.0,     // differential offset at the OTA input, V
    parameter real V_CM_ERR  = 0.0,     // output common mode minus vcm, V

    // ---- keeper -----------------------------------------------------------------
    parameter real C_KEEP    = 0.0,     // held capacitor per output, F
    parameter real R_KEEP    = 0.0,     // switch, ohm
    parameter real T_KEEP    = 0.0,     // adc_samp falling to the switch closing, s

    // ---- test bus ---------------------------------------------------------------
    parameter real R_FORCE   = 0.0,     // force gate, ohm
    parameter real R_SENSE   = 0.0,     // sense gate and pad resistor, ohm
    parameter real R_PAD     = 0.0,     // pad gate and pad resistor, ohm

    // ---- loads outside the PGA --------------------------------------------------
    parameter real C_ADC     = 2e-12,   // ADC sampling capacitor per side
    parameter real C_TESTER  = 10e-12,  // tester input per pad
    parameter real R_TESTER  = 10e6,

    // ---- integration ------------------------------------------------------------
    parameter real STEP_NS   = 0.1
) (
    input  real        vdd,
    input  real        inp,
    input  real        inn,
    input  real        vcm,
    input  real        force_p,
    input  real        force_n,
    input  logic       adc_samp,
    input  logic [4:0] sel,
    input  logic       fpos,
    input  logic       fneg,
    input  logic       fcom,
    input  logic       psense,
    input  logic       pout,
    output real        outp,
    output real        outn,
    output real        tp_p,
    output real        tp_n
);

    localparam real PI   = 3.14159265358979;
    localparam real STEP = STEP_NS * 1e-9;

    // -------------------------------------------------------------------------
    // Parameter check
    // -------------------------------------------------------------------------
    // Every parameter of the PGA comes from block simulations at one corner,
    // so a zero means that none was given. F_Z2 and F_P4 are the exception:
    // the fit can place either one far above its band, and 0 leaves that
    // factor out.
    initial begin
        if (TAP_0 <= 0.0 || TAP_1 <= 0.0 || TAP_2 <= 0.0 || TAP_3 <= 0.0
            || TAP_4 <= 0.0 || R_LADDER <= 0.0)
            $fatal(1, "pga_model: ladder parameters not set");
        if (A0 <= 0.0 || F_P1 <= 0.0 || F_Z <= 0.0 || F_Z2 < 0.0
            || F_P3 <= 0.0 || F_P4 < 0.0
            || R_OUT <= 0.0 || C_OUT < 0.0 || C_IN <= 0.0 || GM1 <= 0.0 || I_TAIL <= 0.0)
            $fatal(1, "pga_model: OTA parameters not set");
        if (C_KEEP <= 0.0 || R_KEEP <= 0.0 || T_KEEP <= 0.0)
            $fatal(1, "pga_model: keeper parameters not set");
        if (R_FORCE <= 0.0 || R_SENSE <= 0.0 || R_PAD <= 0.0)
            $fatal(1, "pga_model: test bus parameters not set");
    end

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    // Differential quantities are carried as half of the difference, so that
    // each capacitor and resistor is the one on a single side.
    real at_tap;        // tap node pole at the selected code
    real first;         // dominant node, input-referred
    real inner;         // after the first higher pole, input-referred
    real outer;         // after the second
    real half_out;      // (outp - outn) / 2
    real half_keep;     // keeper capacitors
    real half_adc;      // ADC capacitors while they are switched away
    real pad_p, pad_n;  // tester pads
    real tap;           // selected tap position
    real keep_from;     // time at which the keeper closes
    logic adc_was;

    initial begin
        at_tap    = 0.0;
        first     = 0.0;
        inner     = 0.0;
        outer     = 0.0;
        half_out  = 0.0;
        half_keep = 0.0;
        half_adc  = 0.0;
        pad_p     = 0.0;
        pad_n     = 0.0;
        tap       = TAP_0;
        keep_from = 0.0;
        adc_was   = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Tap selection
    // -------------------------------------------------------------------------
    // The tap drivers break before they make, so for a few nanoseconds no tap
    // is closed and the OTA inputs hold their charge. The last tap stands in
    // for that gap.
    function automatic real tap_of(input logic [4:0] code, input real last);
        case (code)
            5'b00001: return TAP_0;
            5'b00010: return TAP_1;
            5'b00100: return TAP_2;
            5'b01000: return TAP_3;
            5'b10000: return TAP_4;
            default:  return last;
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // Time step
    // -------------------------------------------------------------------------
    real common, side_p, side_n, ladder_p, ladder_n, drive_p, drive_n;
    real v_in, v_diff, v_first, last, zeroed, i_out;
    real r_tap, tap_lead;
    real c_node, g_node, g_keep, g_pad, keep_share, keep_gain, swing;
    real target_p, target_n, r_pad_path, tau_pad, src_p, src_n;
    logic forced, keep_closed;
    integer clip = 0;           // +1 or -1 while the output is at its limit

    always #(STEP_NS) begin
        common = vcm + V_CM_ERR;
        side_p = common + half_out;
        side_n = common - half_out;
        tap    = tap_of(sel, tap);

        // ladder inputs, pins or forced through the force gates
        forced = fpos || fneg || fcom;
        if (forced) begin
            drive_p  = fpos ? force_p : force_n;
            drive_n  = fneg ? force_p : force_n;
            ladder_p = (drive_p * R_LADDER + side_n * R_FORCE) / (R_LADDER + R_FORCE);
            ladder_n = (drive_n * R_LADDER + side_p * R_FORCE) / (R_LADDER + R_FORCE);
        end else begin
            ladder_p = inp;
            ladder_n = inn;
        end
        v_in = ladder_p - ladder_n;

        // OTA input, taps on each ladder toward the opposite output
        v_diff = (1.0 - tap) * v_in - tap * 2.0 * half_out + V_OS;

        // tap node
        // The loop fit at code 0 already holds the tap node's pole there, with
        // the Thevenin resistance tap (1 - tap) R_LADDER. At the selected tap
        // the pole moves, so (1 + s R0 C_IN) / (1 + s R C_IN) is applied, as
        // R0/R times the input plus (1 - R0/R) times its low-pass at R C_IN.
        // At code 0 this is exactly the input.
        r_tap    = tap * (1.0 - tap) * R_LADDER;
        tap_lead = (TAP_0 * (1.0 - TAP_0) * R_LADDER) / r_tap;
        at_tap   = at_tap + (v_diff - at_tap) * (1.0 - $exp(-STEP / (r_tap * C_IN)));
        v_diff   = tap_lead * v_diff + (1.0 - tap_lead) * at_tap;

        // first stage saturates at the tail current
        v_first = (I_TAIL / GM1) * $tanh(GM1 * v_diff / I_TAIL);

        // dominant pole and Rc zero
        // While the output sits at its limit, no state moves further toward
        // it, because the OTA's inner nodes saturate with the output. Without
        // that hold the dominant node wound up and kept the output at its
        // limit for as long again after an overload.
        last   = first;
        if (!(clip > 0 && v_first > first) && !(clip < 0 && v_first < first))
            first = first + (v_first - first) * (1.0 - $exp(-2.0 * PI * F_P1 * STEP));
        zeroed = first + (first - last) / (2.0 * PI * F_Z * STEP);

        // higher poles and zero, where the Cc1 path, the output cascode and
        // the tap node lie
        if (!(clip > 0 && zeroed > inner) && !(clip < 0 && zeroed < inner))
            inner = inner + (zeroed - inner) * (1.0 - $exp(-2.0 * PI * F_P3 * STEP));
        last   = outer;
        if (F_P4 == 0.0)
            outer = inner;
        else if (!(clip > 0 && inner > outer) && !(clip < 0 && inner < outer))
            outer = outer + (inner - outer) * (1.0 - $exp(-2.0 * PI * F_P4 * STEP));
        if (F_Z2 == 0.0)
            i_out = (A0 / R_OUT) * outer / 2.0;
        else
            i_out = (A0 / R_OUT) * (outer + (outer - last) / (2.0 * PI * F_Z2 * STEP)) / 2.0;

        // ADC capacitors follow the output while adc_samp is high and share
        // their charge with it when they come back
        if (adc_samp && !adc_was && C_OUT + C_ADC > 0.0)
            half_out = (C_OUT * half_out + C_ADC * half_adc) / (C_OUT + C_ADC);
        if (!adc_samp && adc_was)
            keep_from = $realtime * 1e-9 + T_KEEP;
        adc_was = adc_samp;
        keep_closed = !adc_samp && $realtime * 1e-9 >= keep_from;

        // output node, keeper and pad branches, backward Euler
        c_node = C_OUT + (adc_samp ? C_ADC : 0.0);
        g_node = 1.0 / R_OUT;
        g_keep = keep_closed ? 1.0 / R_KEEP : 0.0;
        g_pad  = pout ? 1.0 / R_PAD : 0.0;
        keep_share = (C_KEEP / STEP) / (C_KEEP / STEP + g_keep);
        keep_gain  = g_keep / (C_KEEP / STEP + g_keep);
        half_out = (c_node / STEP * half_out + i_out - (v_in / 2.0) / R_LADDER
                    + g_keep * keep_share * half_keep + g_pad * (pad_p - pad_n) / 2.0)
                   / (c_node / STEP + g_node + g_keep * (1.0 - keep_gain) + g_pad);
        half_keep = keep_share * half_keep + keep_gain * half_out;

        // outputs stay within the supply
        swing = (common < vdd - common) ? common : vdd - common;
        clip  = 0;
        if (half_out >= swing) begin
            half_out = swing;
            clip     = 1;
        end
        if (half_out <= -swing) begin
            half_out = -swing;
            clip     = -1;
        end
        if (adc_samp)
            half_adc = half_out;

        // tester pads on the outputs or on the sensed ladder inputs
        if (pout) begin
            src_p = common + half_out;
            src_n = common - half_out;
            r_pad_path = R_PAD;
        end else if (psense) begin
            src_p = ladder_p;
            src_n = ladder_n;
            r_pad_path = R_SENSE;
        end else begin
            src_p = 0.0;
            src_n = 0.0;
            r_pad_path = 0.0;
        end
        if (pout || psense) begin
            target_p = src_p * R_TESTER / (R_TESTER + r_pad_path);
            target_n = src_n * R_TESTER / (R_TESTER + r_pad_path);
            tau_pad  = C_TESTER * r_pad_path * R_TESTER / (R_TESTER + r_pad_path);
        end else begin
            target_p = 0.0;
            target_n = 0.0;
            tau_pad  = C_TESTER * R_TESTER;
        end
        pad_p = target_p + (pad_p - target_p) * $exp(-STEP / tau_pad);
        pad_n = target_n + (pad_n - target_n) * $exp(-STEP / tau_pad);

        outp = common + half_out;
        outn = common - half_out;
        tp_p = pad_p;
        tp_n = pad_n;
    end

endmodule
