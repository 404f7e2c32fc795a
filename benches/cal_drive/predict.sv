// Stage-1 residues that the pipeline model predicts for a list of calibration controls.

`timescale 1ns / 1ps

module brolift_cal_predict;

    logic       clk = 1'b0;
    logic       pd = 1'b1;
    real        vin = 0.0;
    real        vin_slope = 0.0;
    logic [5:0] d1;
    logic [1:0] d2, d3, d4, d5, d6, d7;
    logic [2:0] df;

    brolift_pipeline model (
        .clk, .pd, .vin, .vin_slope,
        .cal(1'b0), .cal_level(7'd0), .cal_step(1'b0), .cal_down(1'b0), .cal_d1(6'd0),
        .d1, .d2, .d3, .d4, .d5, .d6, .d7, .df
    );

    // One line a conversion: index, level, step, down, forced decision. Noise is left out,
    // so the prediction is the model's mean residue.
    initial begin
        string  path;
        integer file, count, index, level, step, down, decision;
        real    residue;
        #1;
        if (!$value$plusargs("levels=%s", path)) $fatal(1, "predict: no +levels=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "predict: cannot open %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%d %d %d %d %d\n", index, level, step, down, decision);
            if (count == -1) break;
            if (count != 5) $fatal(1, "predict: %s: not five numbers a line", path);
            residue = model.stage1_output(0.0, 1'b1, 7'(level), step[0], down[0], 6'(decision), 0.0, 0.0)
                    + model.vos;
            $display("predicted %0d %.9f", index, residue);
        end
        $fclose(file);
        $finish;
    end

endmodule
