// imagquad real-number model

`timescale 1ns / 1ps

module imagquad_analog #(
    // parameter file written by the model bench; empty gives the typical chip below
    parameter string PARAMS       = "",
    // chip-to-chip spread for logic testbenches
    parameter real   C_SCALE      = 1.0,
    parameter real   IREF_SCALE   = 1.0,
    parameter real   PRESET_SCALE = 1.0,
    parameter real   STEP_NS      = 10.0
) (
    input  logic       en,
    input  logic       run,
    input  logic [5:0] code,
    output real        vi,
    output real        vq,
    output logic       sq
);

    localparam real PI = 3.14159265358979;
    localparam int  CODES = 64;

    // operating point and loop
    real vcm;
    real amp_target;
    real c1;
    real c2;
    real gx;
    real gl_preset;
    real gl_max;
    real loop_kp;
    real loop_ki;
    real hysteresis;

    // DAC current, transconductor cubic and growth at each code
    real dac_current [CODES];
    real g1_forward  [CODES];
    real g3_forward  [CODES];
    real g1_feedback [CODES];
    real g3_feedback [CODES];
    real growth      [CODES];

    // state
    real amplitude;
    real amplitude_q;
    real loss_integral;
    real loss;
    real theta;
    real gm_forward;
    real gm_feedback;
    real omega;
    real freq_hz;
    real bias;
    real g1f_now;
    real g3f_now;
    real g1s_now;
    real g3s_now;
    real gx_now;

    // typical chip: K = 52, units of iref/57.33, n = 0.70, 3% describing-function rise at 100 mV
    task automatic load_typical();
        real current_32;
        real g1_32;
        vcm        = 0.9;
        amp_target = 0.1;
        c1         = 22.5e-12;
        c2         = 21.5e-12;
        gx         = 1.5e-6;
        gl_preset  = 1.5e-6;
        gl_max     = 3.0e-6;
        loop_kp    = 8.7e-6;
        loop_ki    = 2.7e-2;
        hysteresis = 0.01;
        current_32 = 84.0 * 1.0e-6 / 57.33;
        g1_32      = 2.0 * PI * 100.0e3 * $sqrt(c1 * c2) / 1.03;
        for (int k = 0; k < CODES; k++) begin
            dac_current[k] = (52.0 + k) * 1.0e-6 / 57.33;
            g1_forward[k]  = g1_32 * $pow(dac_current[k] / current_32, 0.70);
            g3_forward[k]  = 4.0 * g1_forward[k];
            g1_feedback[k] = g1_forward[k];
            g3_feedback[k] = g3_forward[k];
            growth[k]      = gx;
        end
    endtask

    // read "name value" lines and "dac code current g1f g3f g1s g3s [gx]" lines; a code without
    // its own gx takes gx_s
    task automatic load_file(input string path);
        int     file;
        int     fields;
        int     index;
        int     seen_codes;
        int     seen_names;
        string  line;
        string  name;
        string  extra;
        real    value;
        real    numbers [6];
        bit     own_growth [CODES];

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "imagquad model: cannot open parameter file %s", path);
        seen_codes = 0;
        seen_names = 0;
        for (int k = 0; k < CODES; k++) own_growth[k] = 1'b0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            fields = $sscanf(line, "%s", name);
            if (fields < 1 || name.substr(0, 0) == "#") continue;

            if (name == "dac") begin
                fields = $sscanf(line, "%s %d %g %g %g %g %g %g %s", name, index, numbers[0], numbers[1],
                                 numbers[2], numbers[3], numbers[4], numbers[5], extra);
                if (fields < 7 || fields > 8 || index < 0 || index >= CODES)
                    $fatal(1, "imagquad model: bad dac line in %s: %s", path, line);
                dac_current[index] = numbers[0];
                g1_forward[index]  = numbers[1];
                g3_forward[index]  = numbers[2];
                g1_feedback[index] = numbers[3];
                g3_feedback[index] = numbers[4];
                growth[index]      = numbers[5];
                own_growth[index]  = (fields == 8);
                seen_codes++;
                continue;
            end

            fields = $sscanf(line, "%s %g %s", name, value, extra);
            if (fields != 2) $fatal(1, "imagquad model: bad line in %s: %s", path, line);

            // Icarus fails at run time on a case statement over a string, so the names are tested in turn.
            if      (name == "vcm_v")        vcm        = value;
            else if (name == "amp_v")        amp_target = value;
            else if (name == "c1_f")         c1         = value;
            else if (name == "c2_f")         c2         = value;
            else if (name == "gx_s")         gx         = value;
            else if (name == "gl_preset_s")  gl_preset  = value;
            else if (name == "gl_max_s")     gl_max     = value;
            else if (name == "loop_kp_s_v")  loop_kp    = value;
            else if (name == "loop_ki_s_vs") loop_ki    = value;
            else if (name == "hysteresis_v") hysteresis = value;
            else $fatal(1, "imagquad model: unknown name %s in %s", name, path);
            seen_names++;
        end
        $fclose(file);
        if (seen_codes != CODES || seen_names != 10)
            $fatal(1, "imagquad model: %s holds %0d of 64 codes and %0d of 10 names", path, seen_codes, seen_names);
        for (int k = 0; k < CODES; k++)
            if (!own_growth[k]) growth[k] = gx;
    endtask

    // interpolate a table point at a bias current, power law between neighbours
    function automatic real at_current(input real current, input int which);
        int  below;
        int  above;
        real g_below;
        real g_above;
        real slope;
        if (current <= 0.0) return 0.0;
        below = -1;
        above = -1;
        for (int k = 0; k < CODES; k++) begin
            if (dac_current[k] <= current && (below < 0 || dac_current[k] > dac_current[below])) below = k;
            if (dac_current[k] >= current && (above < 0 || dac_current[k] < dac_current[above])) above = k;
        end
        if (below >= 0 && above >= 0 && dac_current[below] == dac_current[above]) return point(below, which);

        // extrapolate from the end segment outside the table
        if (below < 0) begin
            below = above;
            above = -1;
            for (int k = 0; k < CODES; k++)
                if (dac_current[k] > dac_current[below] && (above < 0 || dac_current[k] < dac_current[above])) above = k;
        end else if (above < 0) begin
            above = below;
            below = -1;
            for (int k = 0; k < CODES; k++)
                if (dac_current[k] < dac_current[above] && (below < 0 || dac_current[k] > dac_current[below])) below = k;
        end

        g_below = point(below, which);
        g_above = point(above, which);
        if (g_below > 0.0 && g_above > 0.0) begin
            slope = $ln(g_above / g_below) / $ln(dac_current[above] / dac_current[below]);
            return g_below * $pow(current / dac_current[below], slope);
        end
        return g_below + (g_above - g_below) * (current - dac_current[below]) / (dac_current[above] - dac_current[below]);
    endfunction

    function automatic real point(input int k, input int which);
        case (which)
            0: return g1_forward[k];
            1: return g3_forward[k];
            2: return g1_feedback[k];
            3: return g3_feedback[k];
            default: return growth[k];
        endcase
    endfunction

    // describing function of i = g1 v + g3 v^3 at peak a
    function automatic real describing_gm(input real g1, input real g3, input real a);
        return g1 + 0.75 * g3 * a * a;
    endfunction

    initial begin
        load_typical();
        if (PARAMS != "") load_file(PARAMS);
        c1        = c1 * C_SCALE;
        c2        = c2 * C_SCALE;
        gl_preset = gl_preset * PRESET_SCALE;

        amplitude     = 0.0;
        amplitude_q   = 0.0;
        loss_integral = gl_preset;
        loss          = gl_preset;
        theta         = 0.0;
        omega         = 0.0;
        freq_hz       = 0.0;
        bias          = -1.0;
        vi            = 0.0;
        vq            = 0.0;
        sq            = 1'b0;
    end

    // integrate the envelope, the loop and the phase
    always begin : integrate
        real dt;
        real error;
        #(STEP_NS);
        dt = STEP_NS * 1.0e-9;

        if (!en) begin
            amplitude     = 0.0;
            amplitude_q   = 0.0;
            loss_integral = gl_preset;
            theta         = 0.0;
            omega         = 0.0;
            vi            = 0.0;
            vq            = 0.0;
        end else if (!run) begin
            // preset: vi held at vamp, vq at vcm, the loss at its preset
            amplitude     = amp_target;
            amplitude_q   = amp_target;
            loss_integral = gl_preset;
            theta         = 0.0;
            omega         = 0.0;
            vi            = vcm + amp_target;
            vq            = vcm;
        end else begin
            // look the cubic up only when the bias moves
            if (IREF_SCALE * dac_current[code] != bias) begin
                bias    = IREF_SCALE * dac_current[code];
                g1f_now = at_current(bias, 0);
                g3f_now = at_current(bias, 1);
                g1s_now = at_current(bias, 2);
                g3s_now = at_current(bias, 3);
                gx_now  = at_current(bias, 4);
            end
            gm_forward  = describing_gm(g1f_now, g3f_now, amplitude);
            gm_feedback = describing_gm(g1s_now, g3s_now, amplitude_q);
            omega       = $sqrt(gm_forward * gm_feedback / (c1 * c2));
            amplitude_q = (gm_feedback > 0.0) ? amplitude * $sqrt(gm_forward * c1 / (gm_feedback * c2)) : 0.0;

            // dA/dt = A (gx - gloss) / (2 C1), gloss from the loop's integral and proportional paths
            error     = amplitude - amp_target;
            loss      = loss_integral + loop_kp * error;
            loss      = (loss < 0.0) ? 0.0 : (loss > gl_max) ? gl_max : loss;
            amplitude = amplitude + amplitude * (gx_now - loss) / (2.0 * c1) * dt;
            loss_integral = loss_integral + loop_ki * error * dt;
            loss_integral = (loss_integral < 0.0) ? 0.0 : (loss_integral > gl_max) ? gl_max : loss_integral;

            theta = theta + omega * dt;
            if (theta > 2.0 * PI) theta = theta - 2.0 * PI;
            vi = vcm + amplitude * $cos(theta);
            vq = vcm + amplitude_q * $sin(theta);
        end
        freq_hz = omega / (2.0 * PI);

        // comparator with hysteresis
        if (!en) sq = 1'b0;
        else if (vi - vcm > 0.5 * hysteresis) sq = 1'b1;
        else if (vi - vcm < -0.5 * hysteresis) sq = 1'b0;
    end

endmodule
