// ============================================================================
// clock_switch_model_tb.sv  -  status of the behavioural clock switch
// ============================================================================

`timescale 1ps/1fs

module clock_switch_model_tb;

    // reference rising at 1000 ps and every 4000 ps, falling 2000 ps later
    logic clk_ref = 1'b0;
    logic sw_rst_n = 1'b0;
    logic sel = 1'b0;
    real  frequency = 0.0;
    logic sw_ref_selected;

    clock_switch_model u_switch (.*);

    initial begin
        #1000;
        forever begin
            clk_ref = 1'b1;
            #2000 clk_ref = 1'b0;
            #2000;
        end
    end

    always @(sw_ref_selected) $display("status %0d %0.1f", sw_ref_selected, $realtime);

    // Requests 50 ps after falling edges, as the logic launches them, but the
    // one at 54700 ps, which the DCO side's 375 ps make miss the edge at 55000
    initial begin
        #7050  sw_rst_n = 1'b1;
        frequency = 0.004;
        #8000  sel = 1'b1;
        #16000 sel = 1'b0;
        #12000 sel = 1'b1;
        #11650 sel = 1'b0;
        #12350 sel = 1'b1;
        #8000  frequency = 0.0;
        #8000  sw_rst_n = 1'b0;
        #12000 $finish;
    end

endmodule
