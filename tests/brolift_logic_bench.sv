// Self-checking bench of the calibration engine in brolift_logic, run on the pipeline model.

`timescale 1ns / 1ps

module brolift_logic_bench;

    localparam real PERIOD = 100.0;
    localparam real HIGH_TIME = 48.0;
    localparam real HALF_PERIOD = 50.0;
    localparam int  LATENCY_CLOCKS = 6;    // sampling edge to the falling edge that reads the word
    localparam int  WAKE_CLOCKS = 18;
    localparam int  FINISH_CLOCKS = 8;     // last calibration sample to the fall of cal_busy
    localparam int  WAIT_LIMIT = 20_000;
    localparam real COEFFICIENT_LIMIT_PCT = 0.5;
    localparam real CUBIC_LIMIT = 0.3;     // strong cubic term, fraction of the ideal eta3
    localparam real DC_LIMIT_LSB = 4.0;   // one 10-bit LSB
    localparam real WEIGHT_LIMIT_LSB = 1.5;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pd = 1'b0;
    logic        cal_start = 1'b0;
    real         vin = 0.0;
    real         vin_slope = 0.0;
    logic [5:0]  d1;
    logic [1:0]  d2, d3, d4, d5, d6, d7;
    logic [2:0]  df;
    logic        cal, cal_step, cal_down, preset, valid, ovr, cal_busy;
    logic [6:0]  cal_level;
    logic [5:0]  cal_d1;
    logic [11:0] dout;

    brolift_pipeline model (
        .clk, .pd, .vin, .vin_slope,
        .cal, .cal_level, .cal_step, .cal_down, .cal_d1,
        .d1, .d2, .d3, .d4, .d5, .d6, .d7, .df
    );

    brolift_logic dut (
        .clk, .rst_n, .pd, .cal_start,
        .d1, .d2, .d3, .d4, .d5, .d6, .d7, .df,
        .cal, .cal_level, .cal_step, .cal_down, .cal_d1,
        .preset, .dout, .valid, .ovr, .cal_busy
    );

    always begin
        clk = 1'b1;
        #(HIGH_TIME);
        clk = 1'b0;
        #(PERIOD - HIGH_TIME);
    end

    integer failures = 0;
    integer checks = 0;

    task automatic check(input bit good, input string message);
        checks++;
        if (!good) begin
            failures++;
            if (failures <= 30) $display("FAIL at %0.1f ns: %s", $realtime, message);
        end
    endtask

    // TWIN LOGIC
    // A second copy of the logic sees the same decisions except one stage's bits of one
    // sample, which the alignment check inverts. Its clock only runs for that check.
    logic        twin_on = 1'b0;
    logic [7:0]  flip_stage = '0;   // one-hot, stage 1 to 7 and the flash
    logic [11:0] twin_dout;
    logic        twin_valid;
    wire         twin_clk = clk & twin_on;

    brolift_logic twin (
        .clk(twin_clk), .rst_n, .pd, .cal_start(1'b0),
        .d1(d1 ^ (flip_stage[0] ? 6'b000100 : 6'b0)),
        .d2(d2 ^ {flip_stage[1], 1'b0}), .d3(d3 ^ {flip_stage[2], 1'b0}), .d4(d4 ^ {flip_stage[3], 1'b0}),
        .d5(d5 ^ {flip_stage[4], 1'b0}), .d6(d6 ^ {flip_stage[5], 1'b0}), .d7(d7 ^ {flip_stage[6], 1'b0}),
        .df(df ^ (flip_stage[7] ? 3'b010 : 3'b0)),
        .cal(), .cal_level(), .cal_step(), .cal_down(), .cal_d1(),
        .preset(), .dout(twin_dout), .valid(twin_valid), .ovr(), .cal_busy()
    );

    // INPUT
    // A DC level, set at the rising edge before the sampling edge.
    real dc_level = 0.0;

    always @(posedge clk) begin
        vin = dc_level;
        vin_slope = 0.0;
    end

    // WORD LOG
    // Falling edge k reads the word of the sample taken LATENCY_CLOCKS falling edges before.
    integer fall_count = 0;
    integer words [0:65535];
    integer twin_words [0:65535];

    always @(negedge clk) begin
        words[fall_count % 65536] = dout;
        twin_words[fall_count % 65536] = twin_dout;
        fall_count++;
    end

    // MONITORS
    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1) begin
            check(!$isunknown({cal, cal_level, cal_step, cal_down, cal_d1, valid, cal_busy, dout, ovr}),
                  "an output is unknown");
            check(!(cal_busy === 1'b1 && valid !== 1'b0), "valid high during calibration");
            if (cal !== 1'b1)
                check({cal_level, cal_step, cal_down, cal_d1} === '0,
                      "a calibration control is set outside calibration");
        end
    end

    // LEVEL SEQUENCE
    // Every calibration sample is checked against the pair rule, the PRBS recurrence and the
    // forced decision. The record of the last calibration is read by the flow below.
    integer     sequence_samples = 0;
    integer     sequence_pairs = 0;
    integer     distinct_levels = 0;
    logic [6:0] pair_level;
    logic [6:0] history [0:8191];
    bit         seen [0:127];
    bit         in_calibration = 1'b0;

    function automatic logic [6:0] prbs_next(input logic [6:0] state);
        return {state[5:0], state[6] ^ state[5]};
    endfunction

    function automatic logic [5:0] forced_decision(input integer level);
        integer coarse;
        coarse = integer'($floor((level - 64) / 16.0 + 0.5));
        coarse = coarse < -3 ? -3 : coarse > 3 ? 3 : coarse;
        return 6'((1 << (coarse + 3)) - 1);
    endfunction

    always @(posedge clk) begin
        #1;
        if (cal === 1'b1) begin
            if (!in_calibration) begin
                in_calibration = 1'b1;
                sequence_samples = 0;
                sequence_pairs = 0;
                distinct_levels = 0;
                foreach (seen[i]) seen[i] = 1'b0;
            end
            if (sequence_samples % 2 == 0) begin
                pair_level = cal_level;
                check(cal_step === 1'b0, "the first sample of a pair is stepped");
                check(pair_level != 0, "level 0 is used");
                if (sequence_pairs > 0)
                    check(pair_level == prbs_next(history[(sequence_pairs - 1) % 8192]),
                          $sformatf("level %0d does not follow x^7 + x^6 + 1", pair_level));
                if (sequence_pairs < 127) begin
                    check(!seen[pair_level], $sformatf("level %0d twice within 127 pairs", pair_level));
                    if (!seen[pair_level]) distinct_levels++;
                    seen[pair_level] = 1'b1;
                end else begin
                    check(pair_level == history[(sequence_pairs - 127) % 8192],
                          "the levels do not repeat after 127 pairs");
                end
                history[sequence_pairs % 8192] = pair_level;
                sequence_pairs++;
            end else begin
                check(cal_step === 1'b1, "the second sample of a pair is not stepped");
                check(cal_level === pair_level, "the stepped sample has another level");
                check(cal_down === (pair_level >= 64), $sformatf("step direction wrong at level %0d", pair_level));
            end
            check(cal_d1 === forced_decision(pair_level),
                  $sformatf("forced D1 %b at level %0d", cal_d1, pair_level));
            sequence_samples++;
        end else begin
            in_calibration = 1'b0;
        end
    end

    // HELPERS
    real eta_scale = 2.0 ** dut.ETA_FRACTION_BITS;
    real base_feedback_p, base_feedback_n, base_cubic;

    function automatic real eta1_value();
        return dut.eta1 / eta_scale;
    endfunction

    function automatic real eta3_value();
        return dut.eta3 / eta_scale;
    endfunction

    // Moves G1 by percent through CF and scales the cubic term, as scripts/model_run.py does.
    task automatic set_stage1(input real percent, input real cubic_scale);
        real a0, rest, feedback, denominator;
        a0 = model.parameter_value("s1_a0");
        for (int side = 0; side < 2; side++) begin
            feedback = side == 0 ? base_feedback_p : base_feedback_n;
            rest = model.total_capacitance[side] * 1e15 - model.capacitance[side][14] * 1e15;
            denominator = (feedback * (1.0 + 1.0 / a0) + rest / a0) / (1.0 + percent / 100.0);
            model.set_parameter(side == 0 ? "s1_c_p_cf" : "s1_c_n_cf", (denominator - rest / a0) / (1.0 + 1.0 / a0));
        end
        model.set_parameter("s1_k3", base_cubic * cubic_scale);
    endtask

    task automatic clocks(input integer count);
        repeat (count) @(posedge clk);
    endtask

    // Reset asserted and released 20 ns after a rising edge.
    task automatic reset_logic();
        @(posedge clk);
        #20 rst_n = 1'b0;
        clocks(2);
        #20 rst_n = 1'b1;
    endtask

    task automatic wait_valid(input string where);
        integer count;
        count = 0;
        while (valid !== 1'b1 && count < WAIT_LIMIT) begin
            @(posedge clk);
            count++;
        end
        #1;
        check(valid === 1'b1, {"valid never rose ", where});
    endtask

    task automatic pulse_cal_start();
        @(posedge clk);
        #1 cal_start = 1'b1;
        @(posedge clk);
        #1 cal_start = 1'b0;
    endtask

    // Clocks from the rising edge where cal first reads high to the one after which cal_busy
    // reads low, and the number of calibration samples.
    task automatic run_calibration(input string name, output integer busy_clocks);
        integer count, cal_samples;
        count = 0;
        while (cal !== 1'b1 && count < WAIT_LIMIT) begin
            @(posedge clk);
            #1 count++;
        end
        check(cal === 1'b1, {name, ": calibration never started"});
        busy_clocks = 1;
        cal_samples = 1;
        while (cal_busy === 1'b1 && busy_clocks < 16 * dut.CAL_FRAMES + WAIT_LIMIT) begin
            @(posedge clk);
            #1;
            busy_clocks++;
            if (cal === 1'b1) cal_samples++;
        end
        busy_clocks--;
        check(cal_busy === 1'b0, {name, ": cal_busy never fell"});
        check(cal_samples == 16 * dut.CAL_FRAMES,
              $sformatf("%s: %0d calibration samples, %0d expected", name, cal_samples, 16 * dut.CAL_FRAMES));
        check(busy_clocks == 16 * dut.CAL_FRAMES + FINISH_CLOCKS,
              $sformatf("%s: calibration took %0d clocks, %0d expected", name, busy_clocks,
                        16 * dut.CAL_FRAMES + FINISH_CLOCKS));
        check(sequence_pairs == 8 * dut.CAL_FRAMES && distinct_levels == 127,
              $sformatf("%s: %0d pairs with %0d distinct levels", name, sequence_pairs, distinct_levels));
    endtask

    // Largest error of eta1 r + eta3 r^3 over the residue range, in percent of the ideal.
    task automatic check_convergence(input string name, input bit strong_cubic);
        real eta1_ideal, eta3_ideal, eta1, eta3, reach, r, error, largest, eta1_error_pct;
        model.ideal_coefficients(eta1_ideal, eta3_ideal);
        eta1 = eta1_value();
        eta3 = eta3_value();
        reach = 0.1875 / eta1_ideal;
        largest = 0.0;
        for (int i = 0; i <= 200; i++) begin
            r = reach * i / 200.0;
            error = (eta1 - eta1_ideal) * r + (eta3 - eta3_ideal) * r * r * r;
            if (error < 0) error = -error;
            if (error > largest) largest = error;
        end
        largest = 100.0 * largest / (eta1_ideal * reach);
        eta1_error_pct = 100.0 * (eta1 / eta1_ideal - 1.0);
        $display("%s: eta1 %0.6f (ideal %0.6f, %+0.3f%%), eta3 %0.6f (ideal %0.6f), coefficient error %0.3f%%",
                 name, eta1, eta1_ideal, eta1_error_pct, eta3, eta3_ideal, largest);
        check(largest < COEFFICIENT_LIMIT_PCT && eta1_error_pct < COEFFICIENT_LIMIT_PCT
              && eta1_error_pct > -COEFFICIENT_LIMIT_PCT, {name, ": coefficients did not converge"});
        if (strong_cubic)
            check((eta3 - eta3_ideal) < CUBIC_LIMIT * eta3_ideal && (eta3_ideal - eta3) < CUBIC_LIMIT * eta3_ideal,
                  {name, ": the cubic coefficient did not converge"});
    endtask

    // Four conversions of a DC level, words and OVR flags in dc_words and dc_over.
    logic [11:0] dc_words [4];
    logic        dc_over [4];

    task automatic convert_dc(input real fraction, output real mean);
        dc_level = fraction * model.vref;
        clocks(LATENCY_CLOCKS + 2);
        mean = 0.0;
        for (int i = 0; i < 4; i++) begin
            @(negedge clk);
            #1;
            dc_words[i] = dout;
            dc_over[i] = ovr;
            mean += dout / 4.0;
        end
    endtask

    // Words of 48 levels over +-0.95 FS against the ideal line, less their mean offset, so
    // the check is left with the quantization of the back end and the calibration error.
    task automatic check_dc_line(input string name);
        real mean, offset, worst;
        real error [48];
        offset = 0.0;
        for (int i = 0; i < 48; i++) begin
            convert_dc(-0.95 + 1.9 * i / 47.0, mean);
            for (int k = 0; k < 4; k++) check(dc_over[k] === 1'b0, $sformatf("%s: OVR inside the range", name));
            error[i] = mean - (2048.0 + 2048.0 * (-0.95 + 1.9 * i / 47.0));
            offset += error[i] / 48.0;
        end
        worst = 0.0;
        foreach (error[i]) begin
            if (error[i] - offset > worst) worst = error[i] - offset;
            if (offset - error[i] > worst) worst = offset - error[i];
        end
        $display("%s: DC offset %0.2f LSB, largest error about it %0.2f LSB over +-0.95 FS", name, offset, worst);
        check(worst < DC_LIMIT_LSB, $sformatf("%s: DC error %0.2f LSB after calibration", name, worst));
    endtask

    // At +-1.05 FS every word is the rail of its side with OVR. At +-1.0 FS a word may also
    // lie in range without OVR, beyond every word of +-0.97 FS.
    task automatic check_saturation();
        real mean;
        logic [11:0] top_end, bottom_end, rail;
        bit good;
        convert_dc(0.97, mean);
        top_end = dc_words[0];
        foreach (dc_words[i]) if (dc_words[i] > top_end) top_end = dc_words[i];
        convert_dc(-0.97, mean);
        bottom_end = dc_words[0];
        foreach (dc_words[i]) if (dc_words[i] < bottom_end) bottom_end = dc_words[i];
        foreach (dc_over[i]) check(dc_over[i] === 1'b0, "OVR at -0.97 FS");
        for (int sign = -1; sign <= 1; sign += 2) begin
            rail = sign > 0 ? 12'd4095 : 12'd0;
            convert_dc(sign * 1.05, mean);
            foreach (dc_words[i])
                check(dc_words[i] === rail && dc_over[i] === 1'b1,
                      $sformatf("%+0.2f FS: word %0d, OVR %b", sign * 1.05, dc_words[i], dc_over[i]));
            convert_dc(sign * 1.0, mean);
            foreach (dc_words[i]) begin
                good = dc_words[i] === rail && dc_over[i] === 1'b1;
                good |= dc_over[i] === 1'b0 && (sign > 0 ? dc_words[i] >= top_end : dc_words[i] <= bottom_end);
                check(good, $sformatf("%+0.1f FS: word %0d, OVR %b", sign * 1.0, dc_words[i], dc_over[i]));
            end
        end
    endtask

    // STAGE ALIGNMENT
    // Stage k (the flash is 8) latches the sample of falling edge n at (k - 1) half periods
    // later, so its lines carry that sample from then for one period. The twin sees one
    // bit of them inverted for that period, which must move only word n, by the stage's weight.
    task automatic check_alignment(input int stage);
        integer sample, sign, expected_units, index;
        real expected, difference;
        @(negedge clk);
        #0.5 sample = fall_count - 1;
        #((stage - 1) * HALF_PERIOD + 4.5);
        case (stage)
            1: sign = d1[2] ? -1 : 1;
            2: sign = d2[1] ? -1 : 1;
            3: sign = d3[1] ? -1 : 1;
            4: sign = d4[1] ? -1 : 1;
            5: sign = d5[1] ? -1 : 1;
            6: sign = d6[1] ? -1 : 1;
            7: sign = d7[1] ? -1 : 1;
            default: sign = df[1] ? -1 : 1;
        endcase
        flip_stage[stage - 1] = 1'b1;
        #(PERIOD - 4.0);
        flip_stage[stage - 1] = 1'b0;
        clocks(LATENCY_CLOCKS + 4);
        expected_units = stage == 8 ? 2 : 1 << (9 - stage);
        expected = stage == 1 ? sign * 512.0 : sign * 2048.0 * eta1_value() * expected_units / 256.0;
        for (int offset = -2; offset <= 2; offset++) begin
            index = (sample + offset + LATENCY_CLOCKS) % 65536;
            difference = twin_words[index] - words[index];
            if (offset == 0)
                check(difference - expected < WEIGHT_LIMIT_LSB && expected - difference < WEIGHT_LIMIT_LSB,
                      $sformatf("stage %0d moved its word by %0.0f, expected %0.1f", stage, difference, expected));
            else
                check(difference == 0.0, $sformatf("stage %0d moved the word %0d samples away by %0.0f",
                                                   stage, offset, difference));
        end
    endtask

    // FLOW
    initial begin
        integer busy_clocks, edges;
        integer eta1_before, eta3_before;
        bit     cal_seen, valid_early;

        #0.1;
        base_feedback_p = model.parameter_value("s1_c_p_cf");
        base_feedback_n = model.parameter_value("s1_c_n_cf");
        base_cubic = model.parameter_value("s1_k3");

        // Calibration in operation, start gain 5% low, no cubic term in the circuit
        set_stage1(5.0, 0.0);
        #130 rst_n = 1'b1;
        wait_valid("after reset");
        check(dut.eta1 == dut.ETA1_START && dut.eta3 == dut.ETA3_START, "coefficients not at their start values");
        pulse_cal_start();
        fork
            run_calibration("gain +5%", busy_clocks);
            begin
                clocks(1000);
                pulse_cal_start();
            end
        join
        check_convergence("gain +5%, no cubic term", 1'b0);
        check_dc_line("gain +5%");
        check_saturation();

        // cal_start during wake-up, start gain 5% high, cubic term doubled
        set_stage1(-5.0, 2.0);
        reset_logic();
        wait_valid("after reset");
        @(posedge clk);
        #30 pd = 1'b1;
        clocks(5);
        #30 pd = 1'b0;
        clocks(5);
        #1 cal_start = 1'b1;
        @(posedge clk);
        #1 cal_start = 1'b0;
        check(cal_busy === 1'b1, "cal_start during wake-up not held");
        cal_seen = 1'b0;
        valid_early = 1'b0;
        edges = 6;
        while (!cal_seen && edges < WAKE_CLOCKS + 5) begin
            @(posedge clk);
            #1 edges++;
            cal_seen = cal === 1'b1;
            valid_early |= valid === 1'b1;
            check(cal_busy === 1'b1, "cal_busy fell while the calibration was held");
        end
        check(!valid_early, "valid rose before the held calibration");
        check(edges == WAKE_CLOCKS + 1, $sformatf("held calibration started at rising edge %0d after PD, expected %0d",
                                                  edges, WAKE_CLOCKS + 1));
        run_calibration("after wake-up", busy_clocks);
        check_convergence("gain -5%, cubic term doubled", 1'b0);
        check_dc_line("gain -5%");

        // PD during calibration
        eta1_before = dut.eta1;
        eta3_before = dut.eta3;
        set_stage1(5.0, 1.0);
        pulse_cal_start();
        clocks(2000);
        check(dut.eta1 - eta1_before > 0.02 * eta1_before || eta1_before - dut.eta1 > 0.02 * eta1_before,
              "the interrupted calibration had not moved eta1");
        #30 pd = 1'b1;
        #1;
        check(cal_busy === 1'b0 && cal === 1'b0 && valid === 1'b0, "PD did not stop the calibration at once");
        clocks(4);
        #1;
        check(dut.eta1 == eta1_before && dut.eta3 == eta3_before, "coefficients not restored after PD");
        clocks(6);
        #60 pd = 1'b0;
        edges = 0;
        while (edges < WAKE_CLOCKS + 40) begin
            @(posedge clk);
            #5 edges++;
            check(valid === (edges >= WAKE_CLOCKS), $sformatf("valid %b at rising edge %0d after PD", valid, edges));
            check(cal === 1'b0 && cal_busy === 1'b0, "calibration resumed after PD");
        end
        check(dut.eta1 == eta1_before && dut.eta3 == eta3_before,
              "coefficients changed after the aborted calibration");

        // Asynchronous reset during calibration
        pulse_cal_start();
        clocks(300);
        #30 rst_n = 1'b0;
        #1;
        check(dut.eta1 == dut.ETA1_START && dut.eta3 == dut.ETA3_START && cal_busy === 1'b0 && cal === 1'b0
              && valid === 1'b0, "reset during calibration left state behind");
        clocks(2);
        #20 rst_n = 1'b1;

        // Strong compression, as at 125 C and 1.62 V
        set_stage1(0.0, 120.0);
        wait_valid("after reset");
        pulse_cal_start();
        run_calibration("strong cubic term", busy_clocks);
        check_convergence("strong cubic term", 1'b1);
        check_dc_line("strong cubic term");

        // Alignment of every stage, at start coefficients
        set_stage1(0.0, 1.0);
        dc_level = 0.03 * model.vref;
        @(negedge clk);
        #1 twin_on = 1'b1;
        reset_logic();
        wait_valid("for the alignment check");
        clocks(LATENCY_CLOCKS);
        check(twin_valid === 1'b1 && twin_dout === dout, "the twin logic does not follow the logic");
        for (int stage = 1; stage <= 8; stage++) check_alignment(stage);

        $display("calibration_clocks = %0d", busy_clocks);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
