// Real-number model of one column preamplifier channel, with the column's source resistance and line.
// The column line, the summing node and the output are integrated together in fixed time steps, with the
// op-amp as a one-pole integrator whose rate saturates at its slew rate, so that the loop loads the line as it
// does on transistors. The bias diode's node equation sets how fast the op-amp comes up after en, the clamp
// pulls the output to vref while it is closed, and seeded white and flicker generators add the input-referred
// noise of the .noise run at the pixel source. Parameters come from a file written by the model bench.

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
    localparam int ParameterCount = 18;
    localparam int CurveLength = 64;

    // Parameters of the channel at one corner
    real cin_f, cf_f, cp_f, cvin_f;
    real gbw_hz, slew_v_per_s, offset_v;
    real curve_level[CurveLength], curve_gain[CurveLength];
    int curve_points;
    real ron_ohm, clamp_tau_s, out_low_v, out_high_v;
    real vbp_f, diode_s, diode_v, ibias_a;
    real white_v2_hz, flicker_v2, noise_uvrms;

    // State
    real v_line, v_sum, v_out;
    real v_diode, bias;
    real v_noise;
    real flicker[FlickerSections];

    bit noise_on = 1'b0;
    int seed;

    // Parameter file
    // Every name must appear exactly once, so that a stale or truncated file stops the run.
    string names[ParameterCount] = '{
        "cin_f", "cf_f", "cp_f", "cvin_f", "gbw_hz", "slew_v_per_s", "offset_v", "ron_ohm",
        "clamp_tau_s", "out_low_v", "out_high_v", "vbp_f", "diode_s", "diode_v", "ibias_a", "white_v2_hz",
        "flicker_v2", "noise_uvrms"};

    task automatic read_parameters(input string path);
        int fd, index;
        string line, name;
        real value;
        real values[ParameterCount];
        real level, gain;
        real fitted;
        bit [ParameterCount-1:0] seen;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "colpreamp_model: cannot read the parameter file '%s'", path);
        seen = '0;
        curve_points = 0;
        while ($fgets(line, fd) > 0) begin
            if (line.len() < 2 || line.substr(0, 0) == "#")
                continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "colpreamp_model: cannot parse '%s' in %s", line, path);
            if (name == "output_gain") begin
                if ($sscanf(line, "%s %f %f", name, level, gain) != 3 || curve_points == CurveLength || gain <= 0.0
                    || (curve_points > 0 && level <= curve_level[curve_points - 1]))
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
        cp_f = values[2];
        cvin_f = values[3];
        gbw_hz = values[4];
        slew_v_per_s = values[5];
        offset_v = values[6];
        ron_ohm = values[7];
        clamp_tau_s = values[8];
        out_low_v = values[9];
        out_high_v = values[10];
        vbp_f = values[11];
        diode_s = values[12];
        diode_v = values[13];
        ibias_a = values[14];
        white_v2_hz = values[15];
        flicker_v2 = values[16];
        noise_uvrms = values[17];

        // The fitted spectrum must give back the .noise integral over the specification's band
        fitted = 1.0e6 * $sqrt(white_v2_hz * 999.0e3 + flicker_v2 * $ln(1000.0));
        if (fitted > 1.1 * noise_uvrms || fitted < 0.9 * noise_uvrms)
            $fatal(1, "colpreamp_model: the noise fit gives %.3g uVrms from 1 kHz to 1 MHz against %.3g from .noise",
                   fitted, noise_uvrms);
    endtask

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

    // Node equations
    // Line:         (Cline + Cvin + Cin) dVline/dt - Cin dVsum/dt = (Vsource - Vline) / Rs
    // Summing node: -Cin dVline/dt + (Cin + Cf + Cp) dVsum/dt = Cf dVout/dt + G_rst (Vout - Vsum)
    // Output:       dVout/dt = bias * SR * tanh(w_u (Vref + Vos - Vsum - (Vout - Vref) / A(Vout)) / SR)
    //               plus (Vref - Vout) / tau_clamp while the clamp is closed
    task automatic slopes(input real source, input real line, input real sum, input real out,
                          output real d_line, output real d_sum, output real d_out);
        real omega, drive, g_reset, a, b, d, det, r_line, r_sum;

        omega = 2.0 * Pi * gbw_hz;
        drive = omega * (vref + offset_v - sum - (out - vref) / open_loop_gain(out));
        d_out = bias * slew_v_per_s * $tanh(drive / slew_v_per_s);
        if (clamp)
            d_out += (vref - out) / clamp_tau_s;
        if ((out >= out_high_v && d_out > 0.0) || (out <= out_low_v && d_out < 0.0))
            d_out = 0.0;

        g_reset = rst ? 1.0 / ron_ohm : 0.0;
        a = LineFarad + cvin_f + cin_f;
        b = cin_f;
        d = cin_f + cf_f + cp_f;
        r_line = (source - line) / SourceOhm;
        r_sum = cf_f * d_out + g_reset * (out - sum);
        det = a * d - b * b;
        d_line = (r_line * d + b * r_sum) / det;
        d_sum = (a * r_sum + b * r_line) / det;
    endtask

    // Noise at the pixel source
    // White noise is held for one noise step. Flicker noise is a sum of first-order sections two per decade
    // from 10 Hz to 10 MHz, each of variance K ln(r), which adds up to K / f between them.
    task automatic update_noise();
        real dt, white, rho, corner;
        dt = NoiseStepNs * 1.0e-9;
        white = $sqrt(white_v2_hz / (2.0 * dt)) * $dist_normal(seed, 0, 1000000) / 1.0e6;
        v_noise = white;
        for (int k = 0; k < FlickerSections; k++) begin
            corner = 10.0 * (10.0 ** (0.5 * k));
            rho = $exp(-2.0 * Pi * corner * dt);
            flicker[k] = rho * flicker[k]
                + $sqrt((1.0 - rho * rho) * flicker_v2 * $ln(10.0 ** 0.5)) * $dist_normal(seed, 0, 1000000) / 1.0e6;
            v_noise += flicker[k];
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
        foreach (flicker[k])
            flicker[k] = noise_on ? $sqrt(flicker_v2 * $ln(10.0 ** 0.5)) * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
        v_noise = 0.0;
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
        vout = v_out;
    end

    // Time steps, by the midpoint rule
    real time_to_noise = 0.0;

    always begin
        real dt, source, k_line, k_sum, k_out, m_line, m_sum, m_out;

        #(StepNs);
        dt = StepNs * 1.0e-9;

        if (noise_on) begin
            time_to_noise -= StepNs;
            if (time_to_noise <= 0.0) begin
                update_noise();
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

        source = vpixel + v_noise;
        slopes(source, v_line, v_sum, v_out, k_line, k_sum, k_out);
        slopes(source, v_line + 0.5 * dt * k_line, v_sum + 0.5 * dt * k_sum, v_out + 0.5 * dt * k_out,
               m_line, m_sum, m_out);
        v_line += dt * m_line;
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
