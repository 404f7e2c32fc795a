// Brolift digital back end: aligns the stage decisions and forms the corrected output word.

module brolift_logic #(
    parameter int PRESET_CLOCKS = 8,   // bias start and two clocks of preset
    parameter int WAKE_CLOCKS   = 18   // preset, stage-1 reference loop, amplifier recovery and pipeline latency
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        cal_start,
    input  logic [5:0]  d1,
    input  logic [1:0]  d2,
    input  logic [1:0]  d3,
    input  logic [1:0]  d4,
    input  logic [1:0]  d5,
    input  logic [1:0]  d6,
    input  logic [1:0]  d7,
    input  logic [2:0]  df,
    output logic        cal,
    output logic [6:0]  cal_level,
    output logic        cal_step,
    output logic        cal_down,
    output logic [5:0]  cal_d1,
    output logic        preset,
    output logic [11:0] dout,
    output logic        valid,
    output logic        ovr,
    output logic        cal_busy
);

`include "brolift_start_coeffs.svh"

    localparam int BACKEND_FRACTION_BITS = 8;
    localparam int CORRECTION_SHIFT = ETA_FRACTION_BITS + 3 * BACKEND_FRACTION_BITS - 11;
    localparam int SYNC_STAGES = 2;

    // CALIBRATION CONTROLS
    // The calibration engine is not built yet, so stage 1 always converts its input.
    assign cal       = 1'b0;
    assign cal_level = '0;
    assign cal_step  = 1'b0;
    assign cal_down  = 1'b0;
    assign cal_d1    = '0;
    assign cal_busy  = 1'b0;

    // DECISION CAPTURE AND ALIGNMENT
    // Stage 1 latches sample n at the PHI1 falling edge at n*T + T/2, and stage k
    // latches it (k - 1) half periods later, the flash half a period after stage 7.
    // Odd stages are captured on the next rising edge and even stages and the flash
    // on the next falling edge, about half a period after each latch, while the SR
    // latches hold the decision. Every delay line ends in the half period before the
    // rising edge at (n + 5)*T, where the stage-A register takes the whole sample.
    logic [3:0][5:0] d1_line;
    logic [2:0][1:0] d3_line;
    logic [1:0][1:0] d5_line;
    logic [1:0]      d7_line;
    logic [3:0][1:0] d2_line;
    logic [2:0][1:0] d4_line;
    logic [1:0][1:0] d6_line;
    logic [2:0]      df_line;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d1_line <= '0;
            d3_line <= '0;
            d5_line <= '0;
            d7_line <= '0;
        end else begin
            d1_line <= {d1_line[2:0], d1};
            d3_line <= {d3_line[1:0], d3};
            d5_line <= {d5_line[0], d5};
            d7_line <= d7;
        end
    end

    // Half-cycle paths from here into stage A are intended.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d2_line <= '0;
            d4_line <= '0;
            d6_line <= '0;
            df_line <= '0;
        end else begin
            d2_line <= {d2_line[2:0], d2};
            d4_line <= {d4_line[1:0], d4};
            d6_line <= {d6_line[0], d6};
            df_line <= df;
        end
    end

    // STAGE A: DIGITS OF ONE SAMPLE
    function automatic logic signed [9:0] stage_digit(input logic [1:0] bits);
        return 10'(bits[1]) + 10'(bits[0]) - 10'd1;
    endfunction

    function automatic logic [9:0] count_ones(input logic [5:0] bits);
        logic [9:0] total;
        total = '0;
        for (int i = 0; i < 6; i++) total += 10'(bits[i]);
        return total;
    endfunction

    logic signed [3:0] coarse_next;
    logic signed [9:0] backend_next;   // Dbe in units of 2^-8 Vref, within +-255

    assign coarse_next  = 4'(count_ones(d1_line[3])) - 4'sd3;
    assign backend_next = (stage_digit(d2_line[3]) <<< 7) + (stage_digit(d3_line[2]) <<< 6)
                        + (stage_digit(d4_line[2]) <<< 5) + (stage_digit(d5_line[1]) <<< 4)
                        + (stage_digit(d6_line[1]) <<< 3) + (stage_digit(d7_line) <<< 2)
                        + 10'(2 * count_ones(df_line)) - 10'sd3;

    logic signed [3:0] coarse;    // D1
    logic signed [9:0] backend;   // Dbe

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            coarse  <= '0;
            backend <= '0;
        end else begin
            coarse  <= coarse_next;
            backend <= backend_next;
        end
    end

    // COEFFICIENTS
    logic signed [ETA1_BITS-1:0] eta1;
    logic signed [ETA3_BITS-1:0] eta3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            eta1 <= ETA1_START;
            eta3 <= ETA3_START;
        end else begin
            eta1 <= eta1;
            eta3 <= eta3;
        end
    end

    // STAGE B: CORRECTION AND SATURATION
    // D = 512*D1 + 2048*(eta1*Dbe + eta3*Dbe^3) in 12-bit LSB. With |eta1| < 2 and
    // |eta3| < 1 its magnitude stays below 7700, inside 14 bits signed.
    logic signed [19:0] backend_square;
    logic signed [27:0] backend_cube;
    logic signed [47:0] linear_term;
    logic signed [47:0] cubic_term;
    logic signed [47:0] correction;
    logic signed [47:0] correction_rounded;
    logic signed [13:0] coarse_weight;
    logic signed [13:0] corrected;
    logic signed [14:0] offset_code;
    logic [11:0]        dout_next;
    logic               ovr_next;

    assign backend_square     = backend * backend;
    assign backend_cube       = backend_square * backend;
    assign linear_term        = eta1 * backend;
    assign cubic_term         = eta3 * backend_cube;
    assign correction         = (linear_term <<< (2 * BACKEND_FRACTION_BITS)) + cubic_term;
    assign correction_rounded = (correction + (48'sd1 <<< (CORRECTION_SHIFT - 1))) >>> CORRECTION_SHIFT;
    assign coarse_weight      = coarse * 14'sd512;
    assign corrected          = correction_rounded[13:0] + coarse_weight;
    assign offset_code        = corrected + 15'sd2048;
    assign ovr_next           = offset_code < 0 || offset_code > 15'sd4095;
    assign dout_next          = offset_code < 0 ? 12'd0 : offset_code > 15'sd4095 ? 12'd4095 : offset_code[11:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout <= '0;
            ovr  <= 1'b0;
        end else begin
            dout <= dout_next;
            ovr  <= ovr_next;
        end
    end

    // POWER-DOWN AND WAKE-UP
    // pd is asynchronous to clk. It clears the wake-up state at once, however short the
    // pulse, and its release is counted in rising edges after a two-flop synchronizer,
    // so clocks_awake equals the number of rising edges since pd fell.
    logic       wake_rst_n;
    logic       pd_meta;
    logic       pd_sync;
    logic [4:0] clocks_awake;
    logic [4:0] clocks_awake_next;
    logic       preset_held;
    logic       valid_held;

    assign wake_rst_n = rst_n & ~pd;

    assign clocks_awake_next = pd_sync ? 5'(SYNC_STAGES)
                             : clocks_awake < 5'(WAKE_CLOCKS) ? clocks_awake + 5'd1
                             : clocks_awake;

    always_ff @(posedge clk or negedge wake_rst_n) begin
        if (!wake_rst_n) begin
            pd_meta      <= 1'b1;
            pd_sync      <= 1'b1;
            clocks_awake <= '0;
            preset_held  <= 1'b1;
            valid_held   <= 1'b0;
        end else begin
            pd_meta      <= 1'b0;
            pd_sync      <= pd_meta;
            clocks_awake <= clocks_awake_next;
            preset_held  <= pd_sync || clocks_awake_next < 5'(PRESET_CLOCKS);
            valid_held   <= !pd_sync && clocks_awake_next >= 5'(WAKE_CLOCKS);
        end
    end

    assign preset = preset_held;
    assign valid  = valid_held;

endmodule
