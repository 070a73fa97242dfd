// ============================================================================
// tb_dtc_control.sv  -  prints the DTC codes over gains and residues
// ============================================================================

`timescale 1ps/1fs

module tb_dtc_control;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [15:0] residue;
    logic [15:0] gain;
    logic [8:0]  code_r;
    logic [8:0]  code_d;
    logic [31:0] lfsr = 32'h1D872B41;

    dtc_control dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .residue (residue),
        .gain    (gain),
        .code_r  (code_r),
        .code_d  (code_d)
    );

    task automatic tick();
        #1000 clk = 1'b1;
        #1000 clk = 1'b0;
    endtask

    initial begin
        #5 rst_n = 1'b0;
        #5;
        $display("reset %0d %0d", code_r, code_d);
        rst_n = 1'b1;

        // ends of the range, then pseudo-random words
        for (int k = 0; k < 400; k++) begin
            if (k < 4) begin
                gain    = (k < 2) ? 16'd21376 : 16'd65408;
                residue = (k % 2) ? 16'hFFFF : 16'h0000;
            end else begin
                lfsr    = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
                gain    = 16'd8000 + (lfsr[15:0] % 16'd57000);
                lfsr    = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
                residue = lfsr[15:0];
            end
            tick();
            $display("code %0d %0d %0d %0d", gain, residue, code_r, code_d);
        end
        $finish;
    end

endmodule
