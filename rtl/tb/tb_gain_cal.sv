// ============================================================================
// tb_gain_cal.sv  -  strength steps against known decision patterns
// ============================================================================

`timescale 1ps/1fs

module tb_gain_cal;

    localparam int WINDOW = 64;

    logic       clk    = 1'b0;
    logic       rst_n  = 1'b1;
    logic       enable = 1'b0;
    logic       load   = 1'b0;
    logic [2:0] load_strength = 3'd3;
    logic       early  = 1'b0;
    logic [7:0] target = 8'd96;
    logic [2:0] strength;
    logic       stepped;

    gain_cal #(
        .WINDOW_LOG     (6),
        .HYSTERESIS     (8'd8),
        .STRENGTH_RESET (3'd3)
    ) dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .enable        (enable),
        .load          (load),
        .load_strength (load_strength),
        .early         (early),
        .target        (target),
        .strength      (strength),
        .stepped       ()
    );

    assign stepped = dut.stepped;

    int steps = 0;

    always #2000 clk = ~clk;
    always @(negedge clk) if (stepped) steps++;

    // Decisions with exactly `flips` changes of sign in every WINDOW periods,
    // so every window holds WINDOW - flips agreements whatever its phase
    task automatic decide(input int flips, input int count);
        for (int k = 0; k < count; k++) begin
            @(negedge clk);
            if ((k % WINDOW) < flips)
                early = ~early;
        end
    endtask

    task automatic start(input logic [2:0] from, input logic [7:0] level);
        @(negedge clk);
        enable        = 1'b1;
        target        = level;
        load          = 1'b1;
        load_strength = from;
        @(negedge clk);
        load  = 1'b0;
        steps = 0;
    endtask

    // Run a pattern for whole windows and print the strength and its steps
    task automatic pattern(input string name, input logic [2:0] from, input logic [7:0] level,
                           input int flips, input int windows);
        start(from, level);
        decide(flips, windows * WINDOW + 1);
        $display("%s %0d %0d", name, strength, steps);
    endtask

    initial begin
        #10 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        $display("reset %0d", strength);

        // Correlation +1 and -1, saturating at either end
        pattern("same", 3'd3, 8'd96, 0, 6);
        pattern("alternate", 3'd3, 8'd96, 64, 6);

        // Target 96/256 with hysteresis 8/256: 45 agreements of 64 is
        // exactly 104/256 and holds, 46 steps up; 43 is exactly 88/256 and
        // holds, 42 steps down
        pattern("agree45", 3'd3, 8'd96, 19, 3);
        pattern("agree46", 3'd3, 8'd96, 18, 3);
        pattern("agree43", 3'd3, 8'd96, 21, 3);
        pattern("agree42", 3'd3, 8'd96, 22, 3);

        // Target -32/256, the negative side: 29 agreements is exactly
        // 232/256 of W/2 and holds, 30 steps up; 27 holds, 26 steps down
        pattern("negative29", 3'd3, 8'hE0, 35, 3);
        pattern("negative30", 3'd3, 8'hE0, 34, 3);
        pattern("negative27", 3'd3, 8'hE0, 37, 3);
        pattern("negative26", 3'd3, 8'hE0, 38, 3);

        // Frozen: no window completes while enable is low, and a drop of
        // enable for one period restarts the window
        start(3'd3, 8'd96);
        enable = 1'b0;
        decide(0, 4 * WINDOW);
        $display("frozen %0d %0d %0d", strength, steps, dut.count);
        enable = 1'b1;
        decide(0, WINDOW - 16);
        enable = 1'b0;
        decide(0, 1);
        enable = 1'b1;
        decide(0, WINDOW - 16);
        $display("restarted %0d %0d", strength, steps);
        $finish;
    end

endmodule
