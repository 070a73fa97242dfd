// ============================================================================
// ref_watchdog.sv  -  loss-of-reference flag, clocked by div_out
// ============================================================================

`timescale 1ps/1fs

module ref_watchdog #(
    parameter int LOSS_EDGES   = 3,
    parameter int RETURN_EDGES = 8
) (
    input  logic clk_ref,
    input  logic div_out,
    input  logic rst_n,
    input  logic arm,
    output logic lor
);

    // Gray count of reference edges
    logic [2:0] ref_binary;
    logic [2:0] ref_gray;
    logic [2:0] ref_next;

    assign ref_next = ref_binary + 3'd1;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            ref_binary <= '0;
            ref_gray   <= '0;
        end else begin
            ref_binary <= ref_next;
            ref_gray   <= ref_next ^ (ref_next >> 1);
        end
    end

    // Synchronisers on div_out
    logic [2:0] gray_first;
    logic [2:0] gray_second;
    logic [2:0] gray_last;
    logic       arm_first;
    logic       armed;
    logic       moved;

    assign moved = (gray_second != gray_last);

    always_ff @(posedge div_out or negedge rst_n) begin
        if (!rst_n) begin
            gray_first  <= '0;
            gray_second <= '0;
            gray_last   <= '0;
            arm_first   <= 1'b0;
            armed       <= 1'b0;
        end else begin
            gray_first  <= ref_gray;
            gray_second <= gray_first;
            gray_last   <= gray_second;
            arm_first   <= arm;
            armed       <= arm_first;
        end
    end

    // Flag
    // The watchdog is armed only once the divider runs near the reference
    // rate. During band search div_out runs up to four times faster, and
    // LOSS_EDGES of its edges would then fit inside one reference period.
    logic [3:0] still;
    logic [3:0] seen;

    always_ff @(posedge div_out or negedge rst_n) begin
        if (!rst_n) begin
            still <= '0;
            seen  <= '0;
            lor   <= 1'b0;
        end else if (!armed) begin
            still <= '0;
            seen  <= '0;
            lor   <= 1'b0;
        end else if (!moved) begin
            if (still != 4'hF)
                still <= still + 4'd1;
            if (still + 4'd1 >= LOSS_EDGES) begin
                lor  <= 1'b1;
                seen <= '0;
            end
        end else begin
            still <= '0;
            if (lor) begin
                seen <= seen + 4'd1;
                if (seen + 4'd1 >= RETURN_EDGES)
                    lor <= 1'b0;
            end
        end
    end

endmodule
