// Brolift logic inside ngspice's d_cosim, logging every output word to codes.txt.

`timescale 1ps / 1ps

// d_cosim maps its first node to the most significant bit of each vector, and
// ivlng needs one top module with at most 32 bits a port.
module brolift_cosim (
    input  wire [23:0] from_spice,
    output wire [30:0] to_spice
);

    // INPUT NETS
    wire       clk   = from_spice[23];
    wire       rst_n = from_spice[22];
    wire       pd    = from_spice[21];
    wire [5:0] d1    = from_spice[20:15];
    wire [1:0] d2    = from_spice[14:13];
    wire [1:0] d3    = from_spice[12:11];
    wire [1:0] d4    = from_spice[10:9];
    wire [1:0] d5    = from_spice[8:7];
    wire [1:0] d6    = from_spice[6:5];
    wire [1:0] d7    = from_spice[4:3];
    wire [2:0] df    = from_spice[2:0];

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

    brolift_logic logic_core (
        .clk, .rst_n, .pd,
        .cal_start(1'b0),
        .d1, .d2, .d3, .d4, .d5, .d6, .d7, .df,
        .cal, .cal_level, .cal_step, .cal_down, .cal_d1,
        .preset, .dout, .valid, .ovr, .cal_busy
    );

    // OUTPUT NETS
    assign to_spice = {cal, cal_step, cal_down, cal_level, cal_d1, preset, dout, valid, ovr};

    // CODE LOG
    // The word changes on the rising edge, so it is read at the falling edge, and the
    // line carries that edge's time in ns. Only a full 1 to 0 step of the clock counts,
    // which leaves out the x to 0 step at time zero. Every line is flushed because
    // ngspice may end the run without letting the simulation close its files.
    integer codes_file;
    logic   clk_before = 1'bx;

    initial begin
        codes_file = $fopen("codes.txt", "w");
        if (codes_file == 0) begin
            $display("brolift_cosim: cannot open codes.txt");
            $finish;
        end
    end

    always @(clk) begin
        if (clk_before === 1'b1 && clk === 1'b0) begin
            $fwrite(codes_file, "%0.3f %0d %0d %0d\n", $realtime / 1000.0, dout, valid, ovr);
            $fflush(codes_file);
        end
        clk_before = clk;
    end

endmodule
