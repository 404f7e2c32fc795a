// Model bench: calibrates brolift_logic on the pipeline model and converts a coherent sine.

`timescale 1ns / 1ps

module brolift_model_tb;

    localparam real PERIOD = 100.0;
    localparam real HIGH_TIME = 48.0;
    localparam real RESET_RELEASE = 130.0;
    localparam real FULL_SCALE_DBFS = -1.0;
    localparam int  WAIT_LIMIT = 100_000;   // clocks before a wait counts as a hang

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

    // INPUT
    // Sample n is taken at the PHI1 falling edge of clock n, so its value and slope are
    // set at the rising edge before it. The ramp runs from -1.02 FS to +1.02 FS over the
    // record and waits at its start until the record begins.
    localparam real RAMP_END = 1.02;

    string  mode = "sine";
    integer record_length = 1024;
    integer signal_bin = 501;
    real    dc_level = 0.0;
    integer clock_index = 0;
    integer ramp_index = 0;
    bit     ramp_running = 1'b0;
    real    amplitude;

    always @(posedge clk) begin
        real phase, ramp_step;
        if (mode == "dc") begin
            vin = dc_level;
            vin_slope = 0.0;
        end else if (mode == "ramp") begin
            ramp_step = 2.0 * RAMP_END * model.vref / (record_length - 1);
            vin = -RAMP_END * model.vref + ramp_step * ramp_index;
            vin_slope = ramp_step / PERIOD;
            if (ramp_running && ramp_index < record_length - 1) ramp_index++;
        end else begin
            phase = 6.283185307179586 * signal_bin * clock_index / record_length;
            vin = amplitude * $sin(phase);
            vin_slope = amplitude * 6.283185307179586 * signal_bin / record_length / PERIOD * $cos(phase);
        end
        clock_index++;
    end

    // CODE LOG
    // Words are read at the falling edge, with the time of that edge in ns, as in the
    // co-simulation's codes.txt.
    integer codes_file = 0;

    always @(negedge clk) begin
        if (codes_file != 0) $fwrite(codes_file, "%0.3f %0d %0d %0d\n", $realtime, dout, valid, ovr);
    end

    task automatic log_record(input string path, input integer words);
        integer logged;
        codes_file = $fopen(path, "w");
        if (codes_file == 0) $fatal(1, "model bench: cannot open %s", path);
        ramp_index = 0;
        ramp_running = 1'b1;
        logged = 0;
        while (logged < words) begin
            @(negedge clk);
            #0.1;
            if (valid === 1'b1) logged++;
        end
        @(posedge clk);
        $fclose(codes_file);
        codes_file = 0;
        ramp_running = 1'b0;
    endtask

    task automatic wait_valid();
        integer clocks;
        clocks = 0;
        while (valid !== 1'b1) begin
            @(posedge clk);
            if (++clocks > WAIT_LIMIT) $fatal(1, "model bench: valid never rose");
        end
    endtask

    // COEFFICIENT TRACE
    integer trace_file = 0;
    integer cal_clocks = 0;

    real eta_scale = 2.0 ** dut.ETA_FRACTION_BITS;

    always @(posedge clk) begin
        if (cal_busy === 1'b1) cal_clocks++;
    end

    always @(dut.eta1 or dut.eta3) begin
        if (trace_file != 0)
            $fwrite(trace_file, "%0d %0.8f %0.8f\n", cal_clocks, dut.eta1 / eta_scale, dut.eta3 / eta_scale);
    end

    task automatic calibrate();
        integer clocks;
        @(posedge clk);
        #1 cal_start = 1'b1;
        @(posedge clk);
        #1 cal_start = 1'b0;
        clocks = 0;
        while (cal_busy === 1'b1) begin
            @(posedge clk);
            if (++clocks > WAIT_LIMIT) $fatal(1, "model bench: cal_busy never fell");
        end
        #1;
    endtask

    // RUN
    initial begin
        string codes_path, start_path, trace_path;
        real eta1_ideal, eta3_ideal, residue_high, residue_low;

        void'($value$plusargs("mode=%s", mode));
        void'($value$plusargs("record=%d", record_length));
        void'($value$plusargs("bin=%d", signal_bin));
        if (!$value$plusargs("codes=%s", codes_path)) codes_path = "codes.txt";
        amplitude = 0.0;
        #0.1;
        amplitude = model.vref * 10.0 ** (FULL_SCALE_DBFS / 20.0);

        #(RESET_RELEASE) rst_n = 1'b1;

        if (mode == "gain") begin
            // Noise-free conversions of +50 mV and -50 mV, as the transistor bench measures
            model.noise_on = 1'b0;
            mode = "dc";
            dc_level = 0.05;
            repeat (3) @(negedge clk);
            #1 residue_high = model.residue;
            dc_level = -0.05;
            repeat (2) @(negedge clk);
            #1 residue_low = model.residue;
            $display("gain = %0.6f", (residue_high - residue_low) / 0.1);
        end else begin
            wait_valid();
            if ($value$plusargs("codes_start=%s", start_path)) log_record(start_path, record_length);
            if ($value$plusargs("trace=%s", trace_path)) begin
                trace_file = $fopen(trace_path, "w");
                if (trace_file == 0) $fatal(1, "model bench: cannot open %s", trace_path);
                $fwrite(trace_file, "%0d %0.8f %0.8f\n", 0, dut.eta1 / eta_scale, dut.eta3 / eta_scale);
            end
            calibrate();
            if (trace_file != 0) $fclose(trace_file);
            trace_file = 0;
            wait_valid();
            log_record(codes_path, record_length);
            $display("cal_clocks = %0d", cal_clocks);
            $display("eta1 = %0.8f", dut.eta1 / eta_scale);
            $display("eta3 = %0.8f", dut.eta3 / eta_scale);
        end

        model.ideal_coefficients(eta1_ideal, eta3_ideal);
        $display("eta1_ideal = %0.8f", eta1_ideal);
        $display("eta3_ideal = %0.8f", eta3_ideal);
        $display("model_done = 1");
        $finish;
    end

endmodule
