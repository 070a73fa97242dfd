// ============================================================================
// tb_drift_flag.sv  -  drift flag against known decision patterns
// ============================================================================

`timescale 1ps/1fs

module tb_drift_flag;

    localparam int WINDOW = 32;

    logic       clk_ref = 1'b0;
    logic       rst_n   = 1'b1;
    logic       restart = 1'b0;
    logic       early   = 1'b0;
    logic       drift;
    int         period  = 0;
    int         rose_at = -1;

    lock_detector dut (
        .clk_ref    (clk_ref),
        .div_out    (1'b0),
        .rst_n      (rst_n),
        .enable     (1'b0),
        .restart    (restart),
        .early      (early),
        .div_count  (),
        .difference (),
        .slip_up    (),
        .slip_down  (),
        .balanced   (),
        .drift      (drift),
        .locked     ()
    );

    always #2000 clk_ref = ~clk_ref;

    always @(negedge clk_ref) begin
        period++;
        if (drift && rose_at < 0) rose_at = period;
    end

    // Windows of `ones` early decisions out of WINDOW, the rest late
    task automatic windows(input int ones, input int count);
        for (int k = 0; k < count * WINDOW; k++) begin
            @(negedge clk_ref);
            early = ((k % WINDOW) < ones);
        end
    endtask

    task automatic begin_pattern();
        @(negedge clk_ref);
        restart = 1'b1;
        @(negedge clk_ref);
        restart = 1'b0;
        period  = 0;
        rose_at = -1;
    endtask

    initial begin
        #10 rst_n = 1'b0;
        #10 rst_n = 1'b1;

        // Three one-sided windows, then a balanced one
        begin_pattern();
        windows(32, 3);
        windows(16, 1);
        $display("three %0d", drift);

        // Four in a row arm it, and it stays up through the reversal
        begin_pattern();
        windows(32, 4);
        windows(16, 1);
        $display("four %0d %0d", drift, rose_at);
        windows(0, 4);
        $display("reversed %0d", drift);

        // A balanced window with changes of sign drops it
        for (int k = 0; k < WINDOW; k++) begin
            @(negedge clk_ref);
            early = k[0];
        end
        windows(16, 1);
        $display("settled %0d", drift);

        // One-sided windows that alternate in sign never arm it
        begin_pattern();
        for (int k = 0; k < 4; k++) begin
            windows(32, 1);
            windows(0, 1);
        end
        $display("alternating %0d", drift);

        // 29 of 32 one way is under the arming sum of 28, 30 of 32 is on it
        begin_pattern();
        windows(29, 6);
        $display("twentynine %0d", drift);
        begin_pattern();
        windows(30, 6);
        $display("thirty %0d", drift);
        begin_pattern();
        windows(2, 6);
        $display("two %0d", drift);
        $finish;
    end

endmodule
