// ============================================================================
// carry_ring_tb.sv  -  control top's ring stepped across the fine carries
// ============================================================================

`timescale 1ps/1fs

module carry_ring_tb;

    parameter real STEP_PS = 4000.0;

    logic clk_ref;
    logic late;
    logic finished;

    model_control_top #(.CARRY(1'b1), .NOISE_PERIODS(1000),
                        .CARRY_511_512_PS(2.0), .CARRY_512_511_PS(-1.0),
                        .CARRY_255_256_PS(0.5), .CARRY_256_255_PS(-0.25)) dut (
        .rst_in   (1'b0),
        .early    (1'b0),
        .clk_ref  (clk_ref),
        .late     (late),
        .finished (finished)
    );

    // Codes held by force while the logic stays in reset
    int codes [0:6] = '{500, 511, 512, 511, 300, 200, 600};

    initial begin
        force dut.dco_en      = 1'b1;
        force dut.band        = 5'd5;
        force dut.fine_dither = 1'b0;
        force dut.prop_str    = 3'd2;
        force dut.gear        = 1'b0;
        force dut.prop_freeze = 1'b1;
        force dut.mod         = 5'd16;
        force dut.fine        = 10'(codes[0]);
        for (int k = 1; k < 7; k++) begin
            #(STEP_PS);
            force dut.fine = 10'(codes[k]);
        end
        #(STEP_PS);
        $display("cycles %.9f at %.3f",
                 dut.done_cycles + dut.phase + ($realtime - dut.last_time) * dut.frequency,
                 $realtime);
        $finish;
    end

endmodule
