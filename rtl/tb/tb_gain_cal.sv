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
    logic [7:0] target = 8'd128;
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
        pattern("same", 3'd3, 8'd128, 0, 6);
        pattern("alternate", 3'd3, 8'd128, 64, 6);

        // Target 0.5 with hysteresis 8/256: 49 agreements of 64 is exactly
        // 136/256 and holds, 50 steps up; 47 is exactly 120/256 and holds,
        // 46 steps down
        pattern("agree49", 3'd3, 8'd128, 15, 3);
        pattern("agree50", 3'd3, 8'd128, 14, 3);
        pattern("agree47", 3'd3, 8'd128, 17, 3);
        pattern("agree46", 3'd3, 8'd128, 18, 3);

        // Frozen: no window completes while enable is low, and a drop of
        // enable for one period restarts the window
        start(3'd3, 8'd128);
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
