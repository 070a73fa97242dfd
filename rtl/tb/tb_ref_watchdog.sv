// ============================================================================
// tb_ref_watchdog.sv  -  loss-of-reference flag counted in div_out edges
// ============================================================================

`timescale 1ps/1fs

module tb_ref_watchdog;

    parameter real DIV_PS = 4000.0;

    logic clk_ref = 1'b0;
    logic div_out = 1'b0;
    logic rst_n   = 1'b1;
    logic arm     = 1'b0;
    logic lor;
    bit   reference_on = 1'b1;
    int   div_edges = 0;
    int   flagged_at = -1;
    int   cleared_at = -1;
    int   last_edge  = 0;
    int   returned_at = 0;

    ref_watchdog dut (
        .clk_ref (clk_ref),
        .div_out (div_out),
        .rst_n   (rst_n),
        .arm     (arm),
        .lor     (lor)
    );

    // Reference at 4 ns, divider at DIV_PS, 1 ns after the reference
    always #2000 clk_ref = reference_on ? ~clk_ref : 1'b0;

    initial begin
        #1000;
        forever begin
            div_out = 1'b1;
            #(DIV_PS / 2.0) div_out = 1'b0;
            #(DIV_PS / 2.0);
        end
    end

    always @(posedge div_out) begin
        div_edges++;
        #1;
        if (lor && flagged_at < 0) flagged_at = div_edges;
        if (!lor && flagged_at >= 0 && cleared_at < 0) cleared_at = div_edges;
    end

    always @(posedge clk_ref) last_edge = div_edges;

    initial begin
        #10 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        #40000;
        $display("unarmed %0d", lor);
        arm = 1'b1;
        #400000;
        $display("armed %0d", lor);
        reference_on = 1'b0;
        #80000;
        $display("lost %0d flagged %0d", lor, flagged_at - last_edge);
        reference_on = 1'b1;
        returned_at  = div_edges;
        #80000;
        $display("back %0d cleared %0d", lor, cleared_at - returned_at);
        $finish;
    end

endmodule
