// Self-checking testbench of brolift_logic with ideal stage decisions.

`timescale 1ns / 1ps

module brolift_logic_tb;

`include "brolift_start_coeffs.svh"

    localparam real PERIOD = 100.0;
    localparam real PHI2_FALL = 98.0;     // 1.5 ns gap and 0.5 ns edge before PHI1 rises
    localparam real RESOLVE = 5.0;        // decisions unknown for this long after the latch edge
    localparam int  SAMPLES = 840;
    localparam int  LATENCY_CLOCKS = 6;   // sampling edge to the falling edge that reads the word
    localparam int  PRESET_CLOCKS = 8;
    localparam int  WAKE_CLOCKS = 18;
    localparam real RESET_RELEASE = 130.0;
    localparam real PD_RISE = 30_030.0;
    localparam real PD_FALL = 32_070.0;
    localparam real PULSE_RISE = 50_010.0;   // between two rising edges
    localparam real PULSE_FALL = 50_090.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pd = 1'b0;
    logic [5:0]  d1 = '0;
    logic [1:0]  d2 = '0, d3 = '0, d4 = '0, d5 = '0, d6 = '0, d7 = '0;
    logic [2:0]  df = '0;
    logic        cal, cal_step, cal_down, preset, valid, ovr, cal_busy;
    logic [6:0]  cal_level;
    logic [5:0]  cal_d1;
    logic [11:0] dout;

    brolift_logic dut (
        .clk, .rst_n, .pd, .cal_start(1'b0),
        .d1, .d2, .d3, .d4, .d5, .d6, .d7, .df,
        .cal, .cal_level, .cal_step, .cal_down, .cal_d1,
        .preset, .dout, .valid, .ovr, .cal_busy
    );

    // PHI1: high for 48 ns of every 100 ns
    always begin
        clk = 1'b1;
        #48.0;
        clk = 1'b0;
        #52.0;
    end

    integer failures = 0;
    integer data_checks = 0;
    integer timing_checks = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    // INPUT SAMPLES AND IDEAL DECISIONS
    real        vin [SAMPLES];
    logic [5:0] dec1 [SAMPLES];
    logic [1:0] dec_stage [2:7][SAMPLES];
    logic [2:0] dec_flash [SAMPLES];
    integer     expected_word [SAMPLES];   // before saturation

    real eta1_value = real'(ETA1_START) / 2.0 ** ETA_FRACTION_BITS;
    real eta3_value = real'(ETA3_START) / 2.0 ** ETA_FRACTION_BITS;

    // Stage-1 residue r with x = eta1*r + eta3*r^3, so the start coefficients are exact.
    function automatic real stage1_residue(input real x);
        real r;
        r = x / eta1_value;
        repeat (20) r = r - (eta1_value * r + eta3_value * r * r * r - x)
                          / (eta1_value + 3.0 * eta3_value * r * r);
        return r;
    endfunction

    function automatic integer round_half_up(input real value);
        real floored;
        floored = $floor(value + 0.5);
        return integer'(floored);
    endfunction

    task automatic convert(input integer n);
        real    residue, backend;
        integer coarse, digit, flash_count;
        real    thresholds [6];
        thresholds = '{-0.625, -0.375, -0.125, 0.125, 0.375, 0.625};
        coarse = -3;
        for (int k = 0; k < 6; k++) begin
            dec1[n][k] = vin[n] > thresholds[k];
            coarse += dec1[n][k];
        end
        residue = stage1_residue(vin[n] - coarse / 4.0);
        backend = 0.0;
        for (int stage = 2; stage <= 7; stage++) begin
            dec_stage[stage][n] = {residue > 0.25, residue > -0.25};
            digit = dec_stage[stage][n][1] + dec_stage[stage][n][0] - 1;
            backend += digit * 2.0 ** (1 - stage);
            residue = 2.0 * residue - digit;
        end
        dec_flash[n] = {residue > 0.5, residue > 0.0, residue > -0.5};
        flash_count = dec_flash[n][2] + dec_flash[n][1] + dec_flash[n][0];
        backend += (flash_count - 1.5) * 2.0 ** -7;
        expected_word[n] = 2048 + 512 * coarse
                         + round_half_up(2048.0 * (eta1_value * backend + eta3_value * backend ** 3));
    endtask

    integer lcg = 12345;

    initial begin
        for (int n = 0; n < SAMPLES; n++) begin
            if (n < 600) begin
                vin[n] = -1.1 + 2.2 * n / 599.0;
            end else if (n < 820) begin
                lcg = lcg * 1103515245 + 12345;
                vin[n] = -1.1 + 2.2 * ((lcg >>> 8) & 24'hffffff) / 16777215.0;
            end else begin
                case (n % 10)
                    0: vin[n] = 1.0;
                    1: vin[n] = -1.0;
                    2: vin[n] = 1.05;
                    3: vin[n] = -1.05;
                    4: vin[n] = 0.125 + 1e-4;
                    5: vin[n] = 0.125 - 1e-4;
                    6: vin[n] = -0.625 - 1e-4;
                    7: vin[n] = 2047.0 / 2048.0;
                    8: vin[n] = 0.0;
                    default: vin[n] = -0.3;
                endcase
            end
            convert(n);
        end
    end

    // DECISION TIMING
    // Stage 1 latches sample n at the PHI1 falling edge, n*T + 48 ns, and stage k
    // (k - 1) half periods later, odd stages on PHI1 falling and even stages on PHI2
    // falling, 2 ns before PHI1 rises. The flash latches half a period after stage 7.
    // Each decision is x until it resolves, so a capture too close to its latch edge fails.
    initial begin
        #48.0;
        for (int n = 0; n < SAMPLES; n++) begin
            d1 = 'x;
            #(RESOLVE) d1 = dec1[n];
            #(PERIOD - RESOLVE);
        end
    end
    initial begin
        #(PHI2_FALL);
        for (int n = 0; n < SAMPLES; n++) begin
            d2 = 'x;
            #(RESOLVE) d2 = dec_stage[2][n];
            #(PERIOD - RESOLVE);
        end
    end
    initial begin
        #(48.0 + PERIOD);
        for (int n = 0; n < SAMPLES; n++) begin
            d3 = 'x;
            #(RESOLVE) d3 = dec_stage[3][n];
            #(PERIOD - RESOLVE);
        end
    end
    initial begin
        #(PHI2_FALL + PERIOD);
        for (int n = 0; n < SAMPLES; n++) begin
            d4 = 'x;
            #(RESOLVE) d4 = dec_stage[4][n];
            #(PERIOD - RESOLVE);
        end
    end
    initial begin
        #(48.0 + 2.0 * PERIOD);
        for (int n = 0; n < SAMPLES; n++) begin
            d5 = 'x;
            #(RESOLVE) d5 = dec_stage[5][n];
            #(PERIOD - RESOLVE);
        end
    end
    initial begin
        #(PHI2_FALL + 2.0 * PERIOD);
        for (int n = 0; n < SAMPLES; n++) begin
            d6 = 'x;
            #(RESOLVE) d6 = dec_stage[6][n];
            #(PERIOD - RESOLVE);
        end
    end
    initial begin
        #(48.0 + 3.0 * PERIOD);
        for (int n = 0; n < SAMPLES; n++) begin
            d7 = 'x;
            #(RESOLVE) d7 = dec_stage[7][n];
            #(PERIOD - RESOLVE);
        end
    end
    initial begin
        #(PHI2_FALL + 3.0 * PERIOD);
        for (int n = 0; n < SAMPLES; n++) begin
            df = 'x;
            #(RESOLVE) df = dec_flash[n];
            #(PERIOD - RESOLVE);
        end
    end

    // RESET AND POWER-DOWN
    // Rising edges since reset release or pd release decide preset and valid.
    integer edges_awake = 0;

    // Both edges of pd fall between clock edges, as an asynchronous pin would.
    initial begin
        #(RESET_RELEASE) rst_n = 1'b1;
        #(PD_RISE - RESET_RELEASE) pd = 1'b1;
        #1.0;
        if (valid !== 1'b0) fail("valid still high 1 ns after pd rose");
        if (preset !== 1'b1) fail("preset still low 1 ns after pd rose");
        timing_checks += 2;
        #(PD_FALL - PD_RISE - 1.0) pd = 1'b0;
        #(PULSE_RISE - PD_FALL) pd = 1'b1;
        #1.0;
        if (valid !== 1'b0) fail("valid still high 1 ns into a short pd pulse");
        if (preset !== 1'b1) fail("preset still low 1 ns into a short pd pulse");
        timing_checks += 2;
        #(PULSE_FALL - PULSE_RISE - 1.0) pd = 1'b0;
    end

    // A pd pulse restarts the count even when no clock edge sees it.
    always @(posedge pd) edges_awake = 0;


    always @(posedge clk) begin
        if (!rst_n || pd) edges_awake = 0;
        else edges_awake++;
        #5.0;
        if (rst_n && !pd && edges_awake > 0) begin
            if (preset !== (edges_awake < PRESET_CLOCKS))
                fail($sformatf("preset %b at rising edge %0d after wake", preset, edges_awake));
            if (valid !== (edges_awake >= WAKE_CLOCKS))
                fail($sformatf("valid %b at rising edge %0d after wake", valid, edges_awake));
            timing_checks += 2;
        end
        if (pd && (preset !== 1'b1 || valid !== 1'b0)) fail("preset or valid wrong in pd");
        if ({cal, cal_level, cal_step, cal_down, cal_d1, cal_busy} !== '0)
            fail("calibration output asserted");
    end

    // OUTPUT WORDS
    // The word of sample n is read at the falling edge LATENCY_CLOCKS after its own.
    integer read_index = -LATENCY_CLOCKS;

    always @(negedge clk) begin
        if (read_index >= 0 && read_index < SAMPLES && valid === 1'b1) begin
            check_word(read_index);
        end
        read_index++;
    end

    task automatic check_word(input integer n);
        integer saturated;
        logic   over;
        saturated = expected_word[n] < 0 ? 0 : expected_word[n] > 4095 ? 4095 : expected_word[n];
        over = expected_word[n] < 0 || expected_word[n] > 4095;
        data_checks++;
        if (dout !== 12'(saturated) || ovr !== over)
            fail($sformatf("sample %0d (vin %0.5f): dout %0d ovr %b, expected %0d ovr %b",
                           n, vin[n], dout, ovr, saturated, over));
        if (vin[n] > -0.995 && vin[n] < 0.995
                && (2048.0 + 2048.0 * vin[n] - dout > 3.0 || dout - (2048.0 + 2048.0 * vin[n]) > 3.0))
            fail($sformatf("sample %0d: dout %0d is off the ideal %0.2f",
                           n, dout, 2048.0 + 2048.0 * vin[n]));
    endtask

    initial begin
        #(SAMPLES * PERIOD + 48.0 + (LATENCY_CLOCKS + 1) * PERIOD);
        $display("data_checks = %0d", data_checks);
        $display("timing_checks = %0d", timing_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
