// ============================================================================
// tb_lock_detector.sv  -  Gray count, count difference and lock
// ============================================================================

`timescale 1ps/1fs

module tb_lock_detector;

    logic       clk_ref = 1'b0;
    logic       div_out = 1'b0;
    logic       rst_n   = 1'b1;
    logic       enable  = 1'b0;
    logic       early   = 1'b0;
    logic [9:0] div_count;
    logic [9:0] difference;
    logic       slip_up;
    logic       slip_down;
    logic       balanced;
    logic       locked;
    logic [9:0] gray_last = '0;
    int         changed_bits;
    int         up_seen = 0;

    always @(posedge clk_ref) if (slip_up) up_seen++;

    lock_detector dut (
        .clk_ref    (clk_ref),
        .div_out    (div_out),
        .rst_n      (rst_n),
        .enable     (enable),
        .restart    (1'b0),
        .early      (early),
        .div_count  (div_count),
        .difference (difference),
        .slip_up    (slip_up),
        .slip_down  (slip_down),
        .balanced   (balanced),
        .locked     (locked)
    );

    always #2000 clk_ref = ~clk_ref;
    always @(posedge clk_ref) early <= ~early;

    // Gray steps of the div_out count
    always @(posedge div_out) begin
        #1;
        changed_bits = 0;
        for (int bit_index = 0; bit_index < 10; bit_index++)
            changed_bits += dut.div_gray[bit_index] ^ gray_last[bit_index];
        if (changed_bits != 1)
            $display("gray_step %0d bits at %0d", changed_bits, dut.div_binary);
        gray_last = dut.div_gray;
    end

    // Free edges, then one edge 300 ps after every rising reference edge
    bit following = 1'b0;
    bit skip      = 1'b0;
    int down_seen = 0;

    always @(posedge clk_ref) if (slip_down) down_seen++;

    always @(posedge clk_ref) if (following && !skip) begin
        #300 div_out = 1'b1;
        #500 div_out = 1'b0;
    end

    task automatic pulse();
        div_out = 1'b1;
        #500 div_out = 1'b0;
        #500;
    endtask

    initial begin
        #10 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        @(posedge clk_ref);
        repeat (700) pulse();
        repeat (3) @(negedge clk_ref);
        $display("counted %0d", div_count);

        following = 1'b1;
        enable    = 1'b1;
        repeat (400) @(posedge clk_ref);
        $display("locked %0d", locked);

        up_seen = 0;
        #1500 pulse();
        repeat (4) @(posedge clk_ref);
        $display("extra %0d %0d", locked, up_seen);

        repeat (400) @(posedge clk_ref);
        $display("relocked %0d", locked);
        down_seen = 0;
        @(negedge clk_ref);
        skip = 1'b1;
        @(negedge clk_ref);
        skip = 1'b0;
        repeat (4) @(posedge clk_ref);
        $display("missing %0d %0d", locked, down_seen);
        $finish;
    end

endmodule
