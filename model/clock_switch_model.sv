// ============================================================================
// clock_switch_model.sv  -  enables and status of the clock switch
// ============================================================================

`timescale 1ps/1fs

module clock_switch_model #(
    parameter real STATUS_DELAY_PS = 30.0
) (
    input  logic clk_ref,
    input  logic sw_rst_n,
    input  logic sel,
    input  real  frequency,
    output logic sw_ref_selected
);

    // Requests, each gated by the enable of the other side
    logic want_ref;
    logic en_ref = 1'b0;
    logic en_dco;
    logic dco_captured = 1'b0;
    logic ref_captured = 1'b0;

    assign want_ref = !sw_rst_n || !sel;

    // Reference side: a flop on the falling edge, then one on the rising edge
    always @(negedge clk_ref) ref_captured <= want_ref && !en_dco;
    always @(posedge clk_ref) en_ref <= ref_captured;

    // DCO side, on the ring's frequency in cycles a picosecond
    // The same two flops on the ring's edges take 0.5 to 1.5 DCO periods,
    // and the later bound is used. The reset clears the middle latch, which
    // the last latch passes while the ring's output is high. The stopped ring
    // holds it high with the bias on or off (its third stage's pull-up), so
    // the enable clears at once here. On the transistors it cleared 2.3 to
    // 5.4 ns after a power-up from 0 V with the bias off, which put the status
    // up to one reference period later than here (clock switch notes,
    // section 3.6). A ring that stops while selected holds its enable until
    // the reset.
    always @(want_ref, en_ref, sw_rst_n, frequency > 0.0)
        if (!sw_rst_n)
            dco_captured <= 1'b0;
        else if (frequency > 0.0)
            dco_captured <= #(1.5 / frequency) !want_ref && !en_ref;

    assign en_dco = sw_rst_n && dco_captured;

    // Status, from the rising reference edge through the enable's latch and
    // the status inverter (22 to 46 ps on the transistor switch)
    always @(en_ref) sw_ref_selected <= #(STATUS_DELAY_PS) en_ref;

    initial sw_ref_selected = 1'b0;

endmodule
