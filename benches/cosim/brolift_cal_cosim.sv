// Brolift logic inside ngspice's d_cosim with calibration started, logging the controls of every sample.

`timescale 1ps / 1ps

// d_cosim maps its first node to the most significant bit of each vector. The
// wake-up count is shortened so that calibration starts a few clocks after PRESET;
// the engine itself is the product's.
module brolift_cal_cosim (
    input  wire [24:0] from_spice,
    output wire [17:0] to_spice
);

    // INPUT NETS
    wire       clk       = from_spice[24];
    wire       rst_n     = from_spice[23];
    wire       pd        = from_spice[22];
    wire       cal_start = from_spice[21];
    wire [5:0] d1        = from_spice[20:15];
    wire [1:0] d2        = from_spice[14:13];
    wire [1:0] d3        = from_spice[12:11];
    wire [1:0] d4        = from_spice[10:9];
    wire [1:0] d5        = from_spice[8:7];
    wire [1:0] d6        = from_spice[6:5];
    wire [1:0] d7        = from_spice[4:3];
    wire [2:0] df        = from_spice[2:0];

    wire        cal;
    wire [6:0]  cal_level;
    wire        cal_step;
    wire        cal_down;
    wire [5:0]  cal_d1;
    wire        preset;
    wire [11:0] dout;
    wire        valid;
    wire        ovr;
    wire        cal_busy;

    brolift_logic #(.PRESET_CLOCKS(3), .WAKE_CLOCKS(4)) logic_core (
        .clk, .rst_n, .pd, .cal_start,
        .d1, .d2, .d3, .d4, .d5, .d6, .d7, .df,
        .cal, .cal_level, .cal_step, .cal_down, .cal_d1,
        .preset, .dout, .valid, .ovr, .cal_busy
    );

    // OUTPUT NETS
    assign to_spice = {cal, cal_step, cal_down, cal_level, cal_d1, preset, cal_busy};

    // CONTROL LOG
    // The controls change on the rising edge and hold for the sample taken in that PHI1
    // high, so they are read at the falling edge. Each line carries that edge's time in ns.
    integer controls_file;
    logic   clk_before = 1'bx;

    initial begin
        controls_file = $fopen("controls.txt", "w");
        if (controls_file == 0) begin
            $display("brolift_cal_cosim: cannot open controls.txt");
            $finish;
        end
    end

    always @(clk) begin
        if (clk_before === 1'b1 && clk === 1'b0) begin
            $fwrite(controls_file, "%0.3f %0d %0d %0d %0d %0d %0d\n", $realtime / 1000.0,
                    cal, cal_level, cal_step, cal_down, cal_d1, cal_busy);
            $fflush(controls_file);
        end
        clk_before = clk;
    end

endmodule
