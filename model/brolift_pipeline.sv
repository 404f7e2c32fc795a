// Real-number model of the Brolift pipeline, driving the stage decisions into brolift_logic.

`timescale 1ns / 1ps

module brolift_pipeline (
    input  logic       clk,
    input  logic       pd,
    input  real        vin,         // differential input at the coming sampling instant, V
    input  real        vin_slope,   // its slope there, V/ns
    input  logic       cal,
    input  logic [6:0] cal_level,
    input  logic       cal_step,
    input  logic       cal_down,
    input  logic [5:0] cal_d1,
    output logic [5:0] d1,
    output logic [1:0] d2,
    output logic [1:0] d3,
    output logic [1:0] d4,
    output logic [1:0] d5,
    output logic [1:0] d6,
    output logic [1:0] d7,
    output logic [2:0] df
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real HALF_PERIOD = 50.0;   // ns from one stage's latch to the next
    localparam real DECISION_WINDOW = 4.0;   // ns of unknown decision after the latch edge
    localparam int  NAME_COUNT = 77;
    localparam int  P = 0;
    localparam int  N = 1;

    // PARAMETER FILE
    string names [NAME_COUNT];
    real   values [NAME_COUNT];
    bit    given [NAME_COUNT];

    function automatic void list_names();
        int index;
        string groups [12];
        groups = '{"b1", "b2", "b3", "b4", "b5", "b6", "b7", "c8", "c4", "c2", "c1", "c0"};
        index = 0;
        names[index++] = "temp_c";
        names[index++] = "vref";
        foreach (groups[g]) names[index++] = {"s1_c_p_", groups[g]};
        foreach (groups[g]) names[index++] = {"s1_c_n_", groups[g]};
        names[index++] = "s1_c_p_cf";
        names[index++] = "s1_c_n_cf";
        names[index++] = "s1_c_p_st";
        names[index++] = "s1_c_n_st";
        names[index++] = "s1_c_p_x";
        names[index++] = "s1_c_n_x";
        names[index++] = "s1_a0";
        names[index++] = "s1_k3";
        names[index++] = "s1_vos";
        names[index++] = "s1_input_gain";
        for (int k = 1; k <= 6; k++) names[index++] = $sformatf("s1_thr_%0d", k);
        names[index++] = "s1_skew_ps";
        names[index++] = "s1_noise_uv";
        for (int k = 2; k <= 7; k++) begin
            names[index++] = $sformatf("s%0d_gain", k);
            names[index++] = $sformatf("s%0d_k3", k);
            names[index++] = $sformatf("s%0d_vos", k);
            names[index++] = $sformatf("s%0d_cs", k);
            names[index++] = $sformatf("s%0d_noise_uv", k);
        end
        names[index++] = "samp_hd2";
        names[index++] = "samp_hd3";
        names[index++] = "seed";
        if (index != NAME_COUNT) $fatal(1, "model: %0d parameter names listed, %0d expected", index, NAME_COUNT);
    endfunction

    function automatic int name_index(input string name);
        for (int i = 0; i < NAME_COUNT; i++)
            if (names[i] == name) return i;
        return -1;
    endfunction

    function automatic real parameter_value(input string name);
        int index;
        index = name_index(name);
        if (index < 0) $fatal(1, "model: no parameter %s", name);
        return values[index];
    endfunction

    task automatic set_parameter(input string name, input real value);
        int index;
        index = name_index(name);
        if (index < 0) $fatal(1, "model: no parameter %s", name);
        values[index] = value;
        derive();
    endtask

    // Everything from '#' on is a comment, and every other line is one name and one number.
    task automatic read_parameters(input string path);
        int    file, line_number, count, index, hash;
        string line, name, extra;
        real   value;
        bit    missing;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open parameter file %s", path);
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            hash = -1;
            for (int i = 0; i < line.len(); i++)
                if (hash < 0 && line[i] == "#") hash = i;
            if (hash == 0) line = "";
            else if (hash > 0) line = line.substr(0, hash - 1);
            name = "";
            count = $sscanf(line, "%s %g %s", name, value, extra);
            if (count <= 0 || name == "") continue;
            if (count != 2) $fatal(1, "model: %s:%0d: not a 'name number' line: %s", path, line_number, line);
            index = name_index(name);
            if (index < 0) $fatal(1, "model: %s:%0d: unknown parameter %s", path, line_number, name);
            if (given[index]) $fatal(1, "model: %s:%0d: %s given twice", path, line_number, name);
            values[index] = value;
            given[index] = 1'b1;
        end
        $fclose(file);
        missing = 1'b0;
        for (int i = 0; i < NAME_COUNT; i++)
            if (!given[i]) begin
                $display("model: %s: no value for %s", path, names[i]);
                missing = 1'b1;
            end
        if (missing) $fatal(1, "model: parameters missing from %s", path);
    endtask

    // DERIVED VALUES
    // Groups 1 to 7 are the thermometer blocks b1..b7, 8 to 12 the split block c8..c0,
    // 13 the step group, 14 CF and 15 the rest of the summing node.
    localparam int STEP = 13;
    localparam int FEEDBACK = 14;
    localparam int OTHER = 15;

    real vref, kt, a0, k3, vos, input_gain, skew_ns, noise1, hd2, hd3;
    real thresholds [6];
    real capacitance [2][1:15];
    real total_capacitance [2];
    real stage_gain [2:7], stage_k3 [2:7], stage_vos [2:7], stage_sampling_noise [2:7], stage_noise [2:7];

    function automatic void derive();
        string groups [12];
        groups = '{"b1", "b2", "b3", "b4", "b5", "b6", "b7", "c8", "c4", "c2", "c1", "c0"};
        vref = parameter_value("vref");
        kt = BOLTZMANN * (parameter_value("temp_c") + 273.15);
        a0 = parameter_value("s1_a0");
        k3 = parameter_value("s1_k3");
        vos = parameter_value("s1_vos");
        input_gain = parameter_value("s1_input_gain");
        skew_ns = parameter_value("s1_skew_ps") * 1e-3;
        noise1 = parameter_value("s1_noise_uv") * 1e-6;
        hd2 = parameter_value("samp_hd2");
        hd3 = parameter_value("samp_hd3");
        for (int k = 0; k < 6; k++) thresholds[k] = parameter_value($sformatf("s1_thr_%0d", k + 1));
        for (int side = P; side <= N; side++) begin
            string prefix;
            prefix = side == P ? "s1_c_p_" : "s1_c_n_";
            foreach (groups[g]) capacitance[side][g + 1] = parameter_value({prefix, groups[g]}) * 1e-15;
            capacitance[side][STEP] = parameter_value({prefix, "st"}) * 1e-15;
            capacitance[side][FEEDBACK] = parameter_value({prefix, "cf"}) * 1e-15;
            capacitance[side][OTHER] = parameter_value({prefix, "x"}) * 1e-15;
            total_capacitance[side] = 0.0;
            for (int g = 1; g <= 15; g++) total_capacitance[side] += capacitance[side][g];
        end
        for (int k = 2; k <= 7; k++) begin
            stage_gain[k] = parameter_value($sformatf("s%0d_gain", k));
            stage_k3[k] = parameter_value($sformatf("s%0d_k3", k));
            stage_vos[k] = parameter_value($sformatf("s%0d_vos", k));
            stage_sampling_noise[k] = $sqrt(2.0 * kt / (parameter_value($sformatf("s%0d_cs", k)) * 1e-15));
            stage_noise[k] = parameter_value($sformatf("s%0d_noise_uv", k)) * 1e-6;
        end
    endfunction

    // NOISE
    // The standard's $dist_normal, in millionths of a sigma, from the seed of the file.
    integer noise_seed;
    bit     noise_on = 1'b1;

    function automatic real gaussian(input real sigma);
        if (!noise_on) return 0.0;
        return sigma * $dist_normal(noise_seed, 0, 1_000_000) * 1e-6;
    endfunction

    // STAGE 1
    // Bottom-plate levels of every group in the sampling phase (first) and the amplifying
    // phase (second), relative to VCM. A p-side plate high is on VREFP, and the n side
    // takes the other reference. In conversion every array group samples the input.
    function automatic real plate(input int side, input bit high, input real half_reference);
        return (side == P) == high ? half_reference : -half_reference;
    endfunction

    // Charge conservation on each summing node, then the amplifier's inverse curve
    // vx = -(v/a0 + k3 v^3) solved for v by Newton. The outputs move by +-v/2 about VCM.
    function automatic real stage1_output(input real sampled, input bit calibrating, input logic [6:0] level,
                                          input bit step, input bit down, input logic [5:0] decision,
                                          input real charge_noise_p, input real charge_noise_n);
        bit  sample_high [1:13];
        bit  amplify_high [1:13];
        real charge_term [2];
        real feedback_term, v, f, slope;
        sample_high = '{level >= 16, level >= 32, level >= 48, level[6], level >= 80, level >= 96, level >= 112,
                        level[3], level[2], level[1], level[0], 1'b0, !(step && down)};
        for (int g = 1; g <= 6; g++) amplify_high[g] = decision[g - 1];
        amplify_high[7] = 1'b1;
        for (int g = 8; g <= 12; g++) amplify_high[g] = 1'b0;
        amplify_high[STEP] = !(step && !down);

        for (int side = P; side <= N; side++) begin
            real charge, input_half;
            input_half = side == P ? sampled / 2.0 : -sampled / 2.0;
            charge = side == P ? charge_noise_p : charge_noise_n;
            for (int g = 1; g <= 12; g++)
                charge += capacitance[side][g] * (plate(side, amplify_high[g], vref / 2.0)
                          - (calibrating ? plate(side, sample_high[g], vref / 2.0) : input_half));
            charge += capacitance[side][STEP] * (plate(side, amplify_high[STEP], vref / 2.0)
                      - plate(side, calibrating ? sample_high[STEP] : 1'b1, vref / 2.0));
            charge_term[side] = charge / total_capacitance[side];
        end
        feedback_term = 0.5 * (capacitance[P][FEEDBACK] / total_capacitance[P]
                               + capacitance[N][FEEDBACK] / total_capacitance[N]);

        v = -(charge_term[P] - charge_term[N]) / (feedback_term + 1.0 / a0);
        repeat (6) begin
            f = charge_term[P] - charge_term[N] + feedback_term * v + v / a0 + k3 * v * v * v;
            slope = feedback_term + 1.0 / a0 + 3.0 * k3 * v * v;
            v = v - f / slope;
        end
        return v;
    endfunction

    function automatic logic [5:0] stage1_decision(input real seen);
        logic [5:0] bits;
        for (int k = 0; k < 6; k++) bits[k] = seen > thresholds[k];
        return bits;
    endfunction

    // Noise-free residue of a conversion of the sampled value x with the given decision, without
    // offset.
    function automatic real clean_residue(input real x, input logic [5:0] decision);
        return stage1_output(x, 1'b0, 7'd0, 1'b0, 1'b0, decision, 0.0, 0.0);
    endfunction

    // Least-squares fit of u = c0 + eta1 r + eta3 r^3 (units of Vref) over |u| <= 3/16 Vref
    // at D1 = 0, the inverse that the calibration should find. u is the sampled value, after the
    // input path: its gain scales the whole converter, and a correction of the residue that took
    // it out would step at every change of D1.
    task automatic ideal_coefficients(output real eta1, output real eta3);
        real m [3][3];
        real b [3];
        real basis [3];
        real u, r, factor;
        for (int row = 0; row < 3; row++) begin
            b[row] = 0.0;
            for (int column = 0; column < 3; column++) m[row][column] = 0.0;
        end
        for (int i = -96; i <= 96; i++) begin
            u = 0.1875 * i / 96.0;
            r = clean_residue(u * vref, 6'b000111) / vref;
            basis = '{1.0, r, r * r * r};
            for (int row = 0; row < 3; row++) begin
                b[row] += basis[row] * u;
                for (int column = 0; column < 3; column++) m[row][column] += basis[row] * basis[column];
            end
        end
        for (int pivot = 0; pivot < 3; pivot++)
            for (int row = 0; row < 3; row++)
                if (row != pivot) begin
                    factor = m[row][pivot] / m[pivot][pivot];
                    for (int column = 0; column < 3; column++) m[row][column] -= factor * m[pivot][column];
                    b[row] -= factor * b[pivot];
                end
        eta1 = b[1] / m[1][1];
        eta3 = b[2] / m[2][2];
    endtask

    // STAGES 2 TO 7 AND THE FLASH
    logic [1:0] stage_bits [2:7];
    logic [2:0] flash_bits;

    task automatic back_end(input real residue);
        real u;
        integer digit;
        for (int k = 2; k <= 7; k++) begin
            stage_bits[k] = {residue > vref / 4.0, residue > -vref / 4.0};
            digit = integer'(stage_bits[k][1]) + integer'(stage_bits[k][0]) - 1;
            u = residue + gaussian(stage_sampling_noise[k]) - digit * vref / 2.0;
            residue = stage_gain[k] * (u + stage_k3[k] * u * u * u) + stage_vos[k] + gaussian(stage_noise[k]);
        end
        flash_bits = {residue > vref / 2.0, residue > 0.0, residue > -vref / 2.0};
    endtask

    // CONVERSION
    // Stage 1 samples at the PHI1 falling edge and its comparators a skew later.
    // Stage k latches (k - 1) half periods after stage 1, the flash half a period after
    // stage 7. Each decision is unknown from its latch edge for the decision window, so a
    // capture inside that window makes the word unknown.
    real        residue;       // stage-1 residue of the last sample, V
    logic [5:0] applied_d1;    // decision on the stage-1 DAC of the last sample

    initial begin
        string path;
        list_names();
        if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE");
        read_parameters(path);
        derive();
        noise_seed = integer'(parameter_value("seed"));
        {d1, d2, d3, d4, d5, d6, d7, df} = '0;
    end

    always @(negedge clk) begin
        if (!pd) begin
            logic [5:0] decision;
            real sampled, noise_p, noise_n;
            decision = stage1_decision(vin + vin_slope * skew_ns);
            applied_d1 = cal ? cal_d1 : decision;
            sampled = input_gain * (vin + hd2 * vin * vin + hd3 * vin * vin * vin);
            noise_p = gaussian($sqrt(kt * total_capacitance[P]));
            noise_n = gaussian($sqrt(kt * total_capacitance[N]));
            residue = stage1_output(sampled, cal, cal_level, cal_step, cal_down, applied_d1, noise_p, noise_n)
                    + vos + gaussian(noise1);
            back_end(residue);
            d1 <= #(0.0) 'x;
            d2 <= #(HALF_PERIOD) 'x;
            d3 <= #(2.0 * HALF_PERIOD) 'x;
            d4 <= #(3.0 * HALF_PERIOD) 'x;
            d5 <= #(4.0 * HALF_PERIOD) 'x;
            d6 <= #(5.0 * HALF_PERIOD) 'x;
            d7 <= #(6.0 * HALF_PERIOD) 'x;
            df <= #(7.0 * HALF_PERIOD) 'x;
            d1 <= #(DECISION_WINDOW) decision;
            d2 <= #(HALF_PERIOD + DECISION_WINDOW) stage_bits[2];
            d3 <= #(2.0 * HALF_PERIOD + DECISION_WINDOW) stage_bits[3];
            d4 <= #(3.0 * HALF_PERIOD + DECISION_WINDOW) stage_bits[4];
            d5 <= #(4.0 * HALF_PERIOD + DECISION_WINDOW) stage_bits[5];
            d6 <= #(5.0 * HALF_PERIOD + DECISION_WINDOW) stage_bits[6];
            d7 <= #(6.0 * HALF_PERIOD + DECISION_WINDOW) stage_bits[7];
            df <= #(7.0 * HALF_PERIOD + DECISION_WINDOW) flash_bits;
        end
    end

endmodule
