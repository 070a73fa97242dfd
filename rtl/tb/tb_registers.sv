// ============================================================================
// tb_registers.sv  -  register writes in and out of range
// ============================================================================

`timescale 1ps/1fs

module tb_registers;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic [4:0]  addr  = '0;
    logic [15:0] wdata = '0;
    logic        wr    = 1'b0;
    logic [15:0] rdata;

    registers dut (
        .clk              (clk),
        .rst_n            (rst_n),
        .addr             (addr),
        .wdata            (wdata),
        .wr               (wr),
        .rdata            (rdata),
        .state            (4'd7),
        .locked           (1'b1),
        .cal_fail         (1'b0),
        .lor              (1'b0),
        .hop_allowed      (1'b0),
        .band             (5'd5),
        .fine             (10'd300),
        .gain             (16'd21000),
        .count_difference (10'd0),
        .strength_now     (3'd4),
        .gear             (1'b0),
        .drift            (1'b1),
        .fcw              (),
        .fcw_write        (),
        .gain_write       (),
        .gain_word        (),
        .prop_str         (),
        .strength_write   (),
        .shift            (),
        .acq_shift        (),
        .drift_shift      (),
        .cal_target       (),
        .cal_enable       (),
        .cal_amplitude    (),
        .lms_shift        (),
        .lms_enable       (),
        .acq_periods      (),
        .band_step        (),
        .hop              (),
        .hop_slot         (),
        .table_write      (),
        .table_slot       (),
        .table_field      (),
        .table_data       (),
        .refused          ()
    );

    task automatic tick();
        #1000 clk = 1'b1;
        #1000 clk = 1'b0;
    endtask

    // Write, then print the error register and the register written
    task automatic write(input logic [4:0] address, input logic [15:0] data);
        logic [15:0] error_word;
        addr  = address;
        wdata = data;
        wr    = 1'b1;
        tick();
        wr   = 1'b0;
        addr = 5'h10;
        #1 error_word = rdata;
        addr = address;
        #1 $display("write %0d %0d error %0d read %0d", address, data, error_word, rdata);
        addr  = 5'h10;
        wdata = 16'd0;
        wr    = 1'b1;
        tick();
        wr = 1'b0;
    endtask

    initial begin
        #10 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        write(5'h01, 16'd12);
        write(5'h01, 16'd7);
        write(5'h03, 16'd6399);
        write(5'h03, 16'd6400);
        write(5'h05, 16'h00AB);
        write(5'h04, 16'd8);
        write(5'h04, 16'd6);
        write(5'h14, 16'h0200);
        write(5'h14, 16'h0055);
        write(5'h15, 16'd8);
        write(5'h17, 16'd8);
        write(5'h17, 16'd3);
        write(5'h16, 16'd1);
        write(5'h09, 16'd2);
        write(5'h12, 16'd1);
        write(5'h1F, 16'd1);
        $finish;
    end

endmodule
