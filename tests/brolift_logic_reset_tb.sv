// Reset test of brolift_logic: every output bit must be known from reset on.

`timescale 1ns / 1ps

module brolift_logic_reset_tb;

    localparam int OUTPUT_BITS = 1 + 7 + 1 + 1 + 6 + 1 + 12 + 1 + 1 + 1;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        pd = 1'b0;
    logic [5:0]  d1 = 6'b000111;
    logic [1:0]  d2 = 2'b01, d3 = 2'b01, d4 = 2'b01, d5 = 2'b01, d6 = 2'b01, d7 = 2'b01;
    logic [2:0]  df = 3'b011;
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

    wire [OUTPUT_BITS-1:0] outputs = {cal, cal_level, cal_step, cal_down, cal_d1, preset,
                                      dout, valid, ovr, cal_busy};
    logic [OUTPUT_BITS-1:0] ever_unknown = '0;

    task automatic look;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) ever_unknown[i] = 1'b1;
    endtask

    task automatic clocks(input int count);
        repeat (count) begin
            #48 clk = 1'b1;
            #2 look();
            #48 clk = 1'b0;
            #2 look();
        end
    endtask

    // RESET SEQUENCE
    // Outputs are looked at before any clock edge, through the reset, in power-down and
    // while the pipeline fills. rst_n starts unknown so that its fall is an edge.
    initial begin
        #1 rst_n = 1'b0;
        #1 look();
        clocks(3);
        #10 rst_n = 1'b1;
        clocks(25);
        pd = 1'b1;
        #1 look();
        clocks(5);
        pd = 1'b0;
        clocks(25);
        rst_n = 1'b0;
        #1 look();
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
