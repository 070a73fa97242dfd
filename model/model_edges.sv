// ============================================================================
// model_edges.sv  -  divider count and DTC pair at reference edges
// ============================================================================

`timescale 1ps/1fs

module model_edges #(
    parameter logic [20:0] FCW        = 21'h0FFC00,
    parameter real         T_REF_PS   = 4000.0,
    parameter real         OFFSET_PS  = 0.0,
    parameter bit          TRACE      = 1'b1
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        early,
    input  logic [4:0]  mod,
    input  logic [8:0]  code_r,
    input  logic [8:0]  code_d,
    input  logic [9:0]  fine,
    input  logic [1:0]  prop_str,
    output logic [23:0] word
);

    // Divider
    // The modulus taken at divider edge k sets the cycle from edge k+1 to
    // k+2, as the registered divider does. In lock the divider edges lie
    // within a few ps of the reference edges, so edge k is taken at
    // reference edge k. count is the divider's count against the ideal
    // count k*N, in 2^-16 DCO periods.
    logic [4:0]   taken [0:1];
    longint       count;
    longint       index;

    always @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            taken[0] <= FCW[20:16];
            taken[1] <= FCW[20:16];
        end else begin
            taken[0] <= mod;
            taken[1] <= taken[0];
        end
    end

    // Count and pair delay for the next edge, set on the falling edge with
    // the codes, so that the word is still when the detector samples it
    real curve [0:511];
    real pair_ps;
    real edge_ps;
    integer handle;
    integer trace;
    integer status;
    integer code;

    initial begin
        handle = $fopen("dtc_curve.txt", "r");
        if (handle == 0) begin
            $display("model_edges: no dtc_curve.txt");
            $finish;
        end
        for (code = 0; code < 512; code = code + 1) begin
            status = $fscanf(handle, "%f\n", curve[code]);
            if (status != 1) begin
                $display("model_edges: dtc_curve.txt ends at code %0d", code);
                $finish;
            end
        end
        $fclose(handle);
        if (TRACE)
            trace = $fopen("edges.txt", "w");
        count = 0;
        index = 0;
        word  = '0;
    end

    // The logic launches its codes with nonblocking assignments on the same
    // edge, so the word is formed 1 ps later.
    always @(negedge clk_ref) begin
        #1;
        if (rst_n) begin
            count = count + (longint'(taken[1]) <<< 16) - longint'(FCW);
            index = index + 1;
        end

        // the pair as two halves of its differential curve
        pair_ps = 0.5 * (curve[code_d] + curve[511 - code_r]);
        edge_ps = OFFSET_PS + pair_ps + count * T_REF_PS / FCW;
        if (edge_ps > 32767.0)
            edge_ps = 32767.0;
        if (edge_ps < -32767.0)
            edge_ps = -32767.0;
        word = $rtoi(edge_ps * 256.0 + (edge_ps < 0 ? -0.5 : 0.5));
        if (TRACE)
            $fwrite(trace, "%0d %0d %0d %0d %0d %0d %0d %0d %.4f %.4f\n", index, count,
                    mod, code_r, code_d, fine, prop_str, early, pair_ps, edge_ps);
    end

endmodule
