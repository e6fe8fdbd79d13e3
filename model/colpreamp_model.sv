// Real-number model of one column preamplifier channel, with the column's source resistance and line.
// The column line, the summing node and the output are integrated together in fixed time steps, with the
// op-amp as an integrator whose rate saturates at its slew rate and whose mirror adds a pole and a zero, so
// that the loop loads the line as it does on transistors. g4 and g2 switch feedback units and the second reset
// switch in, so Cf, the feedback factor and with it the loop's rate and noise gain follow the gain mode. The
// bias diode sets how fast the op-amp comes up after en, the clamp pulls the output to vref, and seeded
// generators add the noise of the .noise runs. Parameters come from a file written by the model bench.

`timescale 1ns / 1ps

module colpreamp_model #(
    parameter real SourceOhm = 10.0e3,
    parameter real LineFarad = 2.0e-12,
    parameter real StepNs = 0.5,
    parameter real NoiseStepNs = 10.0
) (
    input  real  vpixel,
    input  real  vref,
    input  logic en,
    input  logic rst,
    input  logic clamp,
    input  logic g4,
    input  logic g2,
    output real  vout
);

    localparam real Pi = 3.14159265358979;
    localparam int FlickerSections = 13;
    localparam int ParameterCount = 29;
    localparam int Modes = 3;
    localparam int CurveLength = 64;

    // Parameters of the channel at one corner
    real cin_f, cf_f, cf_g4_f, cf_g2_f, cp_f, cp_g4_f, cp_g2_f, cvin_f;
    real gbw_hz, mirror_share, mirror_tau_s, slew_v_per_s, offset_v;
    real curve_level[CurveLength], curve_gain[CurveLength];
    int curve_points;
    real ron_ohm, ron_fast_ohm, clamp_tau_s, out_low_v, out_high_v;
    real vbp_f, diode_s, diode_v, ibias_a;
    real white_v2_hz, flicker_v2, amp_white_v2_hz, amp_flicker_v2;
    real noise_uvrms[Modes];

    // State
    real v_line, v_sum, v_out, v_mirror;
    real v_diode, bias;
    real v_pixel_noise, v_amp_noise;
    real flicker[2][FlickerSections];

    bit noise_on = 1'b0;
    int seed;

    // Parameter file
    // Every name must appear exactly once, so that a stale or truncated file stops the run.
    string names[ParameterCount] = '{
        "cin_f", "cf_f", "cf_g4_f", "cf_g2_f", "cp_f", "cp_g4_f", "cp_g2_f", "cvin_f", "gbw_hz", "mirror_share",
        "mirror_tau_s", "slew_v_per_s", "offset_v", "ron_ohm", "ron_fast_ohm", "clamp_tau_s", "out_low_v",
        "out_high_v", "vbp_f", "diode_s", "diode_v", "ibias_a", "white_v2_hz", "flicker_v2", "amp_white_v2_hz",
        "amp_flicker_v2", "noise_uvrms", "noise_gain4_uvrms", "noise_gain2_uvrms"};

    task automatic read_parameters(input string path);
        int fd, index;
        string line, name, rest;
        real value;
        real values[ParameterCount];
        real level, gain;
        real fitted, referred, cf_mode, cp_mode;
        bit [ParameterCount-1:0] seen;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "colpreamp_model: cannot read the parameter file '%s'", path);
        seen = '0;
        curve_points = 0;
        while ($fgets(line, fd) > 0) begin
            if (line.len() < 2 || line.substr(0, 0) == "#")
                continue;
            // A number that stops short of its field (1.2.3, 4e-12x) leaves the rest as a third field
            if ($sscanf(line, "%s %f %s", name, value, rest) != 2 && name != "output_gain")
                $fatal(1, "colpreamp_model: cannot parse '%s' in %s", line, path);
            if (name == "output_gain") begin
                if ($sscanf(line, "%s %f %f %s", name, level, gain, rest) != 3 || curve_points == CurveLength
                    || gain <= 0.0 || (curve_points > 0 && level <= curve_level[curve_points - 1]))
                    $fatal(1, "colpreamp_model: bad or unordered gain curve point '%s' in %s", line, path);
                curve_level[curve_points] = level;
                curve_gain[curve_points] = gain;
                curve_points++;
                continue;
            end
            index = -1;
            foreach (names[k])
                if (names[k] == name)
                    index = k;
            if (index < 0 || seen[index])
                $fatal(1, "colpreamp_model: '%s' in %s is unknown or given twice", name, path);
            values[index] = value;
            seen[index] = 1'b1;
        end
        $fclose(fd);
        if (!(&seen) || curve_points < 3)
            $fatal(1, "colpreamp_model: %s lacks some of the %0d parameters or the gain curve", path, ParameterCount);

        cin_f = values[0];
        cf_f = values[1];
        cf_g4_f = values[2];
        cf_g2_f = values[3];
        cp_f = values[4];
        cp_g4_f = values[5];
        cp_g2_f = values[6];
        cvin_f = values[7];
        gbw_hz = values[8];
        mirror_share = values[9];
        mirror_tau_s = values[10];
        slew_v_per_s = values[11];
        offset_v = values[12];
        ron_ohm = values[13];
        ron_fast_ohm = values[14];
        clamp_tau_s = values[15];
        out_low_v = values[16];
        out_high_v = values[17];
        vbp_f = values[18];
        diode_s = values[19];
        diode_v = values[20];
        ibias_a = values[21];
        white_v2_hz = values[22];
        flicker_v2 = values[23];
        amp_white_v2_hz = values[24];
        amp_flicker_v2 = values[25];
        noise_uvrms[0] = values[26];
        noise_uvrms[1] = values[27];
        noise_uvrms[2] = values[28];

        // In gains 8, 4 and 2 the fitted spectra must give back the .noise integral over the specification's band.
        // The op-amp's part reaches the pixel by (Cin + Cf + Cp) / Cin.
        for (int mode = 0; mode < Modes; mode++) begin
            cf_mode = cf_f + (mode > 0 ? cf_g4_f : 0.0) + (mode > 1 ? cf_g2_f : 0.0);
            cp_mode = cp_f + (mode > 0 ? cp_g4_f : 0.0) + (mode > 1 ? cp_g2_f : 0.0);
            referred = (cin_f + cf_mode + cp_mode) / cin_f;
            fitted = 1.0e6 * $sqrt((white_v2_hz + referred ** 2 * amp_white_v2_hz) * 999.0e3
                                   + (flicker_v2 + referred ** 2 * amp_flicker_v2) * $ln(1000.0));
            if (fitted > 1.1 * noise_uvrms[mode] || fitted < 0.9 * noise_uvrms[mode])
                $fatal(1, "colpreamp_model: the noise fit gives %.3g uVrms from 1 kHz to 1 MHz at gain %0d %s %.3g",
                       fitted, 8 >> mode, "against .noise's", noise_uvrms[mode]);
        end
    endtask

    // Gain mode
    // g4 switches one unit into Cf and g2 two more, each with its select switch's share of the summing node,
    // and either closes the L 3 um reset switch beside the L 8 um one while rst is high. An unknown select
    // counts as low, as an unknown en, rst or clamp does.
    wire select4 = (g4 === 1'b1);
    wire select2 = (g2 === 1'b1);

    function automatic real feedback_farad();
        return cf_f + (select4 ? cf_g4_f : 0.0) + (select2 ? cf_g2_f : 0.0);
    endfunction

    function automatic real summing_farad();
        return cp_f + (select4 ? cp_g4_f : 0.0) + (select2 ? cp_g2_f : 0.0);
    endfunction

    // The switches are linear here. On transistors a switch with a full-scale read across it saturates, so a
    // row reset after such a read drains more slowly than Ron Cf says.
    function automatic real reset_siemens();
        if (!rst)
            return 0.0;
        return 1.0 / ron_ohm + ((select4 || select2) ? 1.0 / ron_fast_ohm : 0.0);
    endfunction

    // Diode current of the bias mirror as a share of ibias
    // Exponential below its operating point and linear above, with the measured small-signal conductance at it.
    function automatic real diode_share(input real v);
        real slope;
        slope = diode_s / ibias_a;
        return (v < diode_v) ? $exp((v - diode_v) * slope) : 1.0 + (v - diode_v) * slope;
    endfunction

    // Open-loop DC gain at an output level, from the measured curve, linear in log gain between its points
    function automatic real open_loop_gain(input real out);
        int k;
        real share;
        if (out <= curve_level[0])
            return curve_gain[0];
        for (k = 1; k < curve_points; k++)
            if (out <= curve_level[k]) begin
                share = (out - curve_level[k - 1]) / (curve_level[k] - curve_level[k - 1]);
                return curve_gain[k - 1] * (curve_gain[k] / curve_gain[k - 1]) ** share;
            end
        return curve_gain[curve_points - 1];
    endfunction

    // Node equations, with Cf, Cp and G_rst of the mode
    // Line:         (Cline + Cvin + Cin) dVline/dt - Cin dVsum/dt = (Vsource - Vline) / Rs
    // Summing node: -Cin dVline/dt + (Cin + Cf + Cp) dVsum/dt = Cf dVout/dt + G_rst (Vout - Vsum)
    // Input:        Vd = Vref + Vos + Vn - Vsum - (Vout - Vref) / A(Vout)
    // Mirror:       tau_m dVm/dt = Vd - Vm
    // Output:       dVout/dt = bias * SR * tanh(w_u ((1 - k) Vd + k Vm) / SR)
    //               plus (Vref - Vout) / tau_clamp while the clamp is closed
    // The mode is taken as static. On transistors a unit switched in while the reset is open brings the
    // charge of its tie to out onto the summing node, which the model does not carry.
    task automatic slopes(input real source, input real line, input real sum, input real out, input real mirror,
                          output real d_line, output real d_sum, output real d_out, output real d_mirror);
        real omega, input_v, drive, c_feedback, a, b, d, det, r_line, r_sum;

        omega = 2.0 * Pi * gbw_hz;
        input_v = vref + offset_v + v_amp_noise - sum - (out - vref) / open_loop_gain(out);
        d_mirror = (input_v - mirror) / mirror_tau_s;
        drive = omega * ((1.0 - mirror_share) * input_v + mirror_share * mirror);
        d_out = bias * slew_v_per_s * $tanh(drive / slew_v_per_s);
        if (clamp)
            d_out += (vref - out) / clamp_tau_s;
        if ((out >= out_high_v && d_out > 0.0) || (out <= out_low_v && d_out < 0.0))
            d_out = 0.0;

        c_feedback = feedback_farad();
        a = LineFarad + cvin_f + cin_f;
        b = cin_f;
        d = cin_f + c_feedback + summing_farad();
        r_line = (source - line) / SourceOhm;
        r_sum = c_feedback * d_out + reset_siemens() * (out - sum);
        det = a * d - b * b;
        d_line = (r_line * d + b * r_sum) / det;
        d_sum = (a * r_sum + b * r_line) / det;
    endtask

    // Noise sources
    // The part that is the same in every mode (source resistance, bias) sits at the pixel source, and the
    // op-amp's own part at its input, where the loop's noise gain (Cin + Cf + Cp) / Cf carries it to the output.
    // White noise is held for one noise step. Flicker noise is a sum of first-order sections two per decade
    // from 10 Hz to 10 MHz, each of variance K ln(r), which adds up to K / f between them.
    localparam int AtPixel = 0;
    localparam int AtAmplifier = 1;

    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    task automatic next_noise(input int source, input real white_v2, input real flicker_k, output real v);
        real dt, rho, corner;
        dt = NoiseStepNs * 1.0e-9;
        v = $sqrt(white_v2 / (2.0 * dt)) * normal();
        for (int k = 0; k < FlickerSections; k++) begin
            corner = 10.0 * (10.0 ** (0.5 * k));
            rho = $exp(-2.0 * Pi * corner * dt);
            flicker[source][k] = rho * flicker[source][k]
                + $sqrt((1.0 - rho * rho) * flicker_k * $ln(10.0 ** 0.5)) * normal();
            v += flicker[source][k];
        end
    endtask

    // Start-up
    string parameter_file;

    initial begin
        if (!$value$plusargs("colpreamp_params=%s", parameter_file))
            $fatal(1, "colpreamp_model: no +colpreamp_params=FILE");
        read_parameters(parameter_file);
        if ($value$plusargs("noise_seed=%d", seed))
            noise_on = 1'b1;
        // Each flicker section starts from its stationary spread, since the slowest take seconds to build up
        for (int k = 0; k < FlickerSections; k++) begin
            flicker[AtPixel][k] = noise_on ? $sqrt(flicker_v2 * $ln(10.0 ** 0.5)) * normal() : 0.0;
            flicker[AtAmplifier][k] = noise_on ? $sqrt(amp_flicker_v2 * $ln(10.0 ** 0.5)) * normal() : 0.0;
        end
        v_pixel_noise = 0.0;
        v_amp_noise = 0.0;
        v_diode = 0.0;
        bias = 0.0;
        #0;

        // Like an operating point, a channel enabled at time zero starts with its bias up
        if (en) begin
            v_diode = diode_v;
            bias = 1.0;
        end
        v_line = vpixel;
        v_sum = vref;
        v_out = vref;
        v_mirror = offset_v;
        vout = v_out;
    end

    // Time steps, by the midpoint rule
    real time_to_noise = 0.0;

    always begin
        real dt, source, k_line, k_sum, k_out, k_mirror, m_line, m_sum, m_out, m_mirror;

        #(StepNs);
        dt = StepNs * 1.0e-9;

        if (noise_on) begin
            time_to_noise -= StepNs;
            if (time_to_noise <= 0.0) begin
                next_noise(AtPixel, white_v2_hz, flicker_v2, v_pixel_noise);
                next_noise(AtAmplifier, amp_white_v2_hz, amp_flicker_v2, v_amp_noise);
                time_to_noise += NoiseStepNs;
            end
        end

        // Bias: the pull-up empties the diode node at once when en falls
        if (en) begin
            v_diode += dt * ibias_a * (1.0 - diode_share(v_diode)) / vbp_f;
            bias = diode_share(v_diode);
        end else begin
            v_diode = 0.0;
            bias = 0.0;
        end

        source = vpixel + v_pixel_noise;
        slopes(source, v_line, v_sum, v_out, v_mirror, k_line, k_sum, k_out, k_mirror);
        slopes(source, v_line + 0.5 * dt * k_line, v_sum + 0.5 * dt * k_sum, v_out + 0.5 * dt * k_out,
               v_mirror + 0.5 * dt * k_mirror, m_line, m_sum, m_out, m_mirror);
        v_line += dt * m_line;
        v_mirror += dt * m_mirror;
        v_sum += dt * m_sum;
        v_out += dt * m_out;

        // The step may carry the output past a limit by a fraction of a millivolt
        if (v_out > out_high_v)
            v_out = out_high_v;
        else if (v_out < out_low_v)
            v_out = out_low_v;
        vout = v_out;
    end

endmodule
