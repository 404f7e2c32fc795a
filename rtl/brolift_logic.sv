// Brolift digital back end: aligns the stage decisions, corrects stage 1 and calibrates it.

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
    // Written by the calibration engine below.
    logic signed [ETA1_BITS-1:0] eta1;
    logic signed [ETA3_BITS-1:0] eta3;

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
    logic signed [13:0] backend_word;   // eta1*Dbe + eta3*Dbe^3 in 12-bit LSB
    logic [11:0]        dout_next;
    logic               ovr_next;

    assign backend_square     = backend * backend;
    assign backend_cube       = backend_square * backend;
    assign linear_term        = eta1 * backend;
    assign cubic_term         = eta3 * backend_cube;
    assign correction         = (linear_term <<< (2 * BACKEND_FRACTION_BITS)) + cubic_term;
    assign correction_rounded = (correction + (48'sd1 <<< (CORRECTION_SHIFT - 1))) >>> CORRECTION_SHIFT;
    assign backend_word       = correction_rounded[13:0];
    assign coarse_weight      = coarse * 14'sd512;
    assign corrected          = backend_word + coarse_weight;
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
    assign valid  = valid_held & ~cal_busy;

    // CALIBRATION START
    // cal_start is taken on its rising edge. An edge during wake-up is held until
    // valid_held rises, and an edge during calibration or in power-down is ignored.
    localparam logic [6:0] PRBS_SEED = 7'h7f;
    localparam int CAL_FRAMES          = 512;
    localparam int COARSE_FRAMES       = 32;
    localparam int COARSE_SHIFT_LINEAR = 2;    // mu1 = 2^-2, then 2^-5
    localparam int FINE_SHIFT_LINEAR   = 5;
    localparam int COARSE_SHIFT_CUBIC  = 14;   // mu3 = 2^-14, then 2^-18
    localparam int FINE_SHIFT_CUBIC    = 18;
    localparam int STEP_WEIGHT         = 128;  // 1/16 Vref in 12-bit LSB

    logic       cal_start_before;
    logic       cal_pending;
    logic       cal_active;    // first sample issued to last update caught
    logic [1:0] cal_finish;    // clocks left until a word with the last coefficients
    logic       start_edge;
    logic       cal_begin;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) cal_start_before <= 1'b0;
        else        cal_start_before <= cal_start;
    end

    assign start_edge = cal_start && !cal_start_before;
    assign cal_begin  = valid_held && (cal_pending || (start_edge && !cal_busy));
    assign cal_busy   = cal_pending || cal_active || cal_finish != 2'd0;

    // LEVEL SEQUENCE
    // Each PRBS state is one pair, the plain sample first and the stepped one second.
    logic       cal_issuing;
    logic       next_stepped;
    logic [2:0] next_pair;
    logic [9:0] next_frame;
    logic [6:0] prbs;
    logic       issue;
    logic       issue_frame_end;
    logic       issue_last;
    logic [3:0] forced_ones;

    assign issue           = cal_begin || cal_issuing;
    assign issue_frame_end = next_stepped && next_pair == 3'd7;
    assign issue_last      = issue_frame_end && next_frame == 10'(CAL_FRAMES - 1);

    // D1 = clamp(round((j - 64)/16), -3, 3), halves rounded up, as D1 + 3 ones.
    always_comb begin
        forced_ones = 4'((8'(prbs) + 8'd8) >> 4);
        forced_ones = forced_ones == 4'd0 ? 4'd0 : forced_ones > 4'd7 ? 4'd6 : forced_ones - 4'd1;
    end

    // CALIBRATION-VALID TAGS
    // A tag leaves with the controls of each sample and reaches the end of the line
    // when the stage-A register holds that sample, five rising edges later.
    typedef struct packed {
        logic valid;
        logic stepped;
        logic down;
        logic frame_end;
        logic coarse;
        logic last;
    } cal_tag_t;

    cal_tag_t [5:0] tag_line;
    cal_tag_t       issue_tag;
    cal_tag_t       tag;

    // Fields in the order of cal_tag_t.
    assign issue_tag = {issue, issue && next_stepped, issue && prbs[6], issue && issue_frame_end,
                        issue && next_frame < 10'(COARSE_FRAMES), issue && issue_last};
    assign tag = tag_line[5];

    always_ff @(posedge clk or negedge wake_rst_n) begin
        if (!wake_rst_n) begin
            cal_pending  <= 1'b0;
            cal_issuing  <= 1'b0;
            next_stepped <= 1'b0;
            next_pair    <= '0;
            next_frame   <= '0;
            prbs         <= PRBS_SEED;
            cal          <= 1'b0;
            cal_level    <= '0;
            cal_step     <= 1'b0;
            cal_down     <= 1'b0;
            cal_d1       <= '0;
            tag_line     <= '0;
        end else begin
            cal_pending <= !valid_held && (cal_pending || (start_edge && !cal_busy));
            cal_issuing <= issue && !issue_last;
            if (issue) begin
                next_stepped <= !next_stepped;
                if (next_stepped) begin
                    prbs      <= {prbs[5:0], prbs[6] ^ prbs[5]};
                    next_pair <= next_pair + 3'd1;
                    if (next_pair == 3'd7) next_frame <= next_frame + 10'd1;
                end
                if (issue_last) begin
                    next_frame <= '0;
                    prbs       <= PRBS_SEED;
                end
            end
            cal       <= issue;
            cal_level <= issue ? prbs : '0;
            cal_step  <= issue && next_stepped;
            cal_down  <= issue && prbs[6];
            cal_d1    <= issue ? 6'((7'd1 << forced_ones) - 7'd1) : '0;
            tag_line  <= {tag_line[4:0], issue_tag};
        end
    end

    // LMS ACCUMULATION
    // e = (Da - Db) - s*W with x1 and x3 the differences of Dbe and Dbe^3 within a pair.
    // D1 is forced to the same value in both samples of a pair, so the back-end words
    // give Da - Db. The update of a frame is caught after the stepped sample of its last
    // pair and written two edges later, between two pairs, so both samples of every pair
    // see the same coefficients. x3 leaves out the low ten bits of the cubes and e is
    // clamped to +-1023, which keeps the products small and only slows the first frames
    // after a large error.
    localparam int CUBE_DROP = 10;

    logic signed [13:0] plain_word;
    logic signed [9:0]  plain_backend;
    logic signed [17:0] plain_cube;
    logic               plain_valid;
    logic               pair_ready;
    logic               lms_update;
    logic signed [15:0] raw_error;
    logic signed [10:0] pair_error;
    logic signed [17:0] backend_cube_high;
    logic signed [10:0] x1;
    logic signed [15:0] x3;
    logic signed [24:0] sum1, accumulator1;
    logic signed [29:0] sum3, accumulator3;
    logic signed [24:0] delta1;
    logic signed [29:0] delta3;

    assign pair_ready        = tag.valid && tag.stepped && plain_valid;
    assign lms_update        = tag.valid && tag.frame_end && cal_active;
    assign raw_error         = 16'(plain_word) - 16'(backend_word)
                             - (tag.down ? 16'(STEP_WEIGHT) : -16'(STEP_WEIGHT));
    assign pair_error        = raw_error > 16'sd1023 ? 11'sd1023
                             : raw_error < -16'sd1023 ? -11'sd1023 : raw_error[10:0];
    assign backend_cube_high = 18'(backend_cube >>> CUBE_DROP);
    assign x1                = 11'(plain_backend) - 11'(backend);
    assign x3                = 16'(plain_cube - backend_cube_high);
    assign sum1              = accumulator1 + (pair_ready ? 25'(pair_error * x1) : 25'sd0);
    assign sum3              = accumulator3 + (pair_ready ? 30'(pair_error * x3) : 30'sd0);
    assign delta1            = tag.coarse ? sum1 >>> COARSE_SHIFT_LINEAR : sum1 >>> FINE_SHIFT_LINEAR;
    assign delta3            = tag.coarse ? sum3 >>> (COARSE_SHIFT_CUBIC - CUBE_DROP)
                                          : sum3 >>> (FINE_SHIFT_CUBIC - CUBE_DROP);

    always_ff @(posedge clk or negedge wake_rst_n) begin
        if (!wake_rst_n) begin
            plain_word    <= '0;
            plain_backend <= '0;
            plain_cube    <= '0;
            plain_valid   <= 1'b0;
            accumulator1  <= '0;
            accumulator3  <= '0;
            cal_active    <= 1'b0;
            cal_finish    <= '0;
        end else begin
            if (tag.valid && !tag.stepped) begin
                plain_word    <= backend_word;
                plain_backend <= backend;
                plain_cube    <= backend_cube_high;
            end
            plain_valid  <= tag.valid && !tag.stepped;
            accumulator1 <= lms_update ? '0 : sum1;
            accumulator3 <= lms_update ? '0 : sum3;
            cal_active   <= cal_begin || (cal_active && !(lms_update && tag.last));
            cal_finish   <= lms_update && tag.last ? 2'd3 : cal_finish == 2'd0 ? 2'd0 : cal_finish - 2'd1;
        end
    end

    // COEFFICIENT UPDATE
    // The coefficients live in the rst_n domain and survive PD, while PD clears the engine
    // above at once, asynchronously to them. So a frame's update is first caught in candidate
    // registers and written two edges later, only if pd_sync, sampled here, stayed low in
    // between. A PD that lands on the catching edge can spoil only the candidate. PD seen
    // through the same sampling restores the values held since the calibration began.
    localparam logic signed [ETA1_BITS-1:0] ETA1_MAX = {1'b0, {(ETA1_BITS - 1){1'b1}}};
    localparam logic signed [ETA3_BITS-1:0] ETA3_MAX = {1'b0, {(ETA3_BITS - 1){1'b1}}};

    logic signed [25:0]          eta1_next;
    logic signed [30:0]          eta3_next;
    logic signed [ETA1_BITS-1:0] eta1_candidate, eta1_saved;
    logic signed [ETA3_BITS-1:0] eta3_candidate, eta3_saved;
    logic                        candidate_caught, candidate_ready;
    logic                        candidate_last, candidate_last_ready;
    logic                        pd_seen_meta, pd_seen;
    logic                        saved_held;

    assign eta1_next = 26'(eta1) - 26'(delta1);
    assign eta3_next = 31'(eta3) - 31'(delta3);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            eta1                 <= ETA1_START;
            eta3                 <= ETA3_START;
            eta1_candidate       <= ETA1_START;
            eta3_candidate       <= ETA3_START;
            eta1_saved           <= ETA1_START;
            eta3_saved           <= ETA3_START;
            candidate_caught     <= 1'b0;
            candidate_ready      <= 1'b0;
            candidate_last       <= 1'b0;
            candidate_last_ready <= 1'b0;
            pd_seen_meta         <= 1'b1;
            pd_seen              <= 1'b1;
            saved_held           <= 1'b0;
        end else begin
            pd_seen_meta <= pd_sync;
            pd_seen      <= pd_seen_meta;

            if (lms_update) begin
                eta1_candidate <= eta1_next > 26'(ETA1_MAX) ? ETA1_MAX
                                : eta1_next < -26'(ETA1_MAX) ? -ETA1_MAX : eta1_next[ETA1_BITS-1:0];
                eta3_candidate <= eta3_next > 31'(ETA3_MAX) ? ETA3_MAX
                                : eta3_next < -31'(ETA3_MAX) ? -ETA3_MAX : eta3_next[ETA3_BITS-1:0];
            end
            candidate_caught     <= lms_update;
            candidate_last       <= lms_update && tag.last;
            candidate_ready      <= candidate_caught;
            candidate_last_ready <= candidate_last;

            if (!saved_held) begin
                eta1_saved <= eta1;
                eta3_saved <= eta3;
            end

            if (pd_seen && saved_held) begin
                eta1       <= eta1_saved;
                eta3       <= eta3_saved;
                saved_held <= 1'b0;
            end else if (candidate_ready && !pd_seen_meta) begin
                eta1 <= eta1_candidate;
                eta3 <= eta3_candidate;
                if (candidate_last_ready) saved_held <= 1'b0;
            end else if (cal_begin) begin
                saved_held <= 1'b1;
            end
        end
    end

endmodule
