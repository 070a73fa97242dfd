// ============================================================================
// tb_lms_gain.sv  -  LMS gain steps against known decision patterns
// ============================================================================

`timescale 1ps/1fs

module tb_lms_gain;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        enable = 1'b0;
    logic        load  = 1'b0;
    logic [15:0] load_gain = 16'd20000;
    logic        early = 1'b0;
    logic        residue_high = 1'b0;
    logic [15:0] gain;
    logic        cal_fail;
    logic [2:0]  history = '0;

    lms_gain #(
        .GAIN_MIN    (16'd19000),
        .GAIN_MAX    (16'd21000),
        .GAIN_PRESET (16'd20000)
    ) dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .enable       (enable),
        .load         (load),
        .load_gain    (load_gain),
        .early        (early),
        .residue_high (residue_high),
        .step_shift   (4'd3),
        .gain         (gain),
        .cal_fail     (cal_fail)
    );

    // Decisions from the residue sign of the decided edge, two cycles back,
    // in agreement (mode 0), against it (1) or one cycle out of step (2)
    task automatic run(input int mode, input int cycles);
        for (int k = 0; k < cycles; k++) begin
            residue_high = (k % 2 == 0) ^ (k % 6 == 5);
            case (mode)
                0: early = history[1];
                1: early = !history[1];
                default: early = history[0];
            endcase
            #1000 clk = 1'b1;
            history = {history[1:0], residue_high};
            #1000 clk = 1'b0;
        end
    endtask

    initial begin
        #10 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        $display("reset %0d %0d", gain, cal_fail);
        run(0, 4);
        enable = 1'b1;
        for (int mode = 0; mode < 3; mode++) begin
            load = 1'b1;
            run(0, 3);
            load = 1'b0;
            run(mode, 40);
            $display("mode %0d %0d %0d", mode, gain, cal_fail);
        end
        load = 1'b1;
        run(0, 1);
        load = 1'b0;
        run(0, 200);
        $display("high %0d %0d", gain, cal_fail);
        $finish;
    end

endmodule
