// ============================================================================
// fcw_accumulator.sv  -  first-order accumulator of the frequency word
// ============================================================================

`timescale 1ps/1fs

module fcw_accumulator #(
    parameter int          MOD_LEAD       = 2,
    parameter logic [15:0] PHASE_PRESET   = 16'd0,
    parameter logic [4:0]  MODULUS_PRESET = 5'd15
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [20:0] fcw,
    output logic [4:0]  modulus,
    output logic [15:0] residue
);

    // Sum and carry
    logic [15:0] phase;
    logic [16:0] sum;

    assign sum = {1'b0, phase} + {1'b0, fcw[15:0]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase   <= PHASE_PRESET;
            modulus <= MODULUS_PRESET;
        end else begin
            phase   <= sum[15:0];
            modulus <= fcw[20:16] + {4'd0, sum[16]};
        end
    end

    // Residue alignment
    // The divider takes a modulus one or more cycles after it is launched, so
    // the residue of the edge that closes that divider cycle is held back by
    // MOD_LEAD cycles to reach the DTCs together with it.
    logic [15:0] held [0:MOD_LEAD];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int stage = 1; stage <= MOD_LEAD; stage++)
                held[stage] <= '0;
        end else begin
            for (int stage = 1; stage <= MOD_LEAD; stage++)
                held[stage] <= (stage == 1) ? phase : held[stage - 1];
        end
    end

    if (MOD_LEAD == 0) begin : g_direct
        assign residue = phase;
    end else begin : g_held
        assign residue = held[MOD_LEAD];
    end

endmodule
