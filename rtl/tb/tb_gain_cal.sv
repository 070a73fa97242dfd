// ============================================================================
// tb_gain_cal.sv  -  strength steps against decisions that follow a dither
// ============================================================================

`timescale 1ps/1fs

module tb_gain_cal;

    localparam int WINDOW = 64;

    logic        clk       = 1'b0;
    logic        rst_n     = 1'b1;
    logic        enable    = 1'b0;
    logic        load      = 1'b0;
    logic [2:0]  load_strength = 3'd3;
    logic        early     = 1'b0;
    logic        dither    = 1'b0;
    logic [2:0]  amplitude = 3'd1;
    logic [20:0] fcw       = 21'h100000;
    logic [15:0] gain      = 16'd32768;
    logic [7:0]  target    = 8'd119;
    logic [2:0]  strength;
    logic        stepped;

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
        .dither        (dither),
        .amplitude     (amplitude),
        .fcw           (fcw),
        .gain          (gain),
        .target        (target),
        .strength      (strength),
        .stepped       (stepped)
    );

    int steps = 0;

    always #2000 clk = ~clk;
    always @(negedge clk) if (stepped) steps++;

    // ------------------------------------------------------------------------
    // Dither and decisions
    // ------------------------------------------------------------------------
    // A dither sign set before rising edge m meets the decision that is
    // sampled at edge m+1. In every WINDOW periods the decisions follow it
    // (late for a raised code_d) exactly `follow` times, so each window
    // holds c = (2·follow - WINDOW)/WINDOW whatever its phase. A lag of 0
    // pairs each decision with the dither of its own period instead.
    logic [15:0] sequence_bits = 16'hACE1;
    logic        dither_before = 1'b0;

    task automatic decide(input int follow, input int count, input int lag = 1);
        logic source;
        for (int k = 0; k < count; k++) begin
            @(negedge clk);
            dither_before = dither;
            sequence_bits = {sequence_bits[14:0],
                             sequence_bits[15] ^ sequence_bits[13] ^ sequence_bits[12] ^ sequence_bits[10]};
            dither = sequence_bits[0];
            source = (lag == 1) ? dither_before : dither;
            early  = ((k % WINDOW) < follow) ? !source : source;
        end
    endtask

    task automatic start(input logic [2:0] from);
        @(negedge clk);
        enable        = 1'b1;
        load          = 1'b1;
        load_strength = from;
        @(negedge clk);
        load  = 1'b0;
        steps = 0;
    endtask

    // Run a pattern for whole windows and print the strength and its steps
    task automatic pattern(input string name, input logic [2:0] from, input int follow,
                           input int windows, input int lag = 1);
        start(from);
        decide(follow, windows * (WINDOW + 1) + 2, lag);
        $display("%s %0d %0d", name, strength, steps);
    endtask

    initial begin
        #10 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        $display("reset %0d", strength);

        // N = 16 and gain 256 codes a DCO period give a = c·Kp/256/d with
        // Kp in 2^-20, so at code 3 (127) and d = 1 the window reads
        // 508·c/1024. Against 119 -+ 8: 39 follows of 64 give 111.1 and
        // hold, 38 give 95.3 and step up; 40 give exactly 127.0 and hold,
        // 41 give 142.9 and step down.
        pattern("follow38", 3'd3, 38, 1);
        pattern("follow39", 3'd3, 39, 1);
        pattern("follow40", 3'd3, 40, 1);
        pattern("follow41", 3'd3, 41, 1);

        // After one step the next code's Kp holds the loop gain in the band
        pattern("follow38_more", 3'd3, 38, 3);
        pattern("follow41_more", 3'd3, 41, 3);

        // Saturation: decisions that always follow read a loop gain of 0.5
        // and step down to 0; decisions against the dither or unrelated to
        // it read 0 or less and step up to 7
        pattern("follow64", 3'd3, 64, 5);
        pattern("follow0", 3'd3, 0, 6);
        pattern("follow32", 3'd3, 32, 6);

        // A decision paired with the dither of its own period reads no
        // correlation, so the loop gain reads 0 and the strength rises
        pattern("lag0", 3'd3, 64, 6, 0);

        // Twice the amplitude halves the loop gain that a correlation means
        amplitude = 3'd2;
        pattern("amplitude2_follow40", 3'd3, 40, 1);
        pattern("amplitude2_follow52", 3'd3, 52, 1);
        amplitude = 3'd1;

        // N = 8 at the same gain word halves it too
        fcw = 21'h080000;
        pattern("ratio8_follow40", 3'd3, 40, 1);
        fcw = 21'h100000;

        // Frozen: no window completes while enable is low or the amplitude
        // is 0, and a drop of enable for one period restarts the window
        start(3'd3);
        enable = 1'b0;
        decide(64, 4 * WINDOW);
        $display("frozen %0d %0d %0d", strength, steps, dut.count);
        enable    = 1'b1;
        amplitude = 3'd0;
        decide(64, 4 * WINDOW);
        $display("dither_off %0d %0d %0d", strength, steps, dut.count);
        amplitude = 3'd1;
        start(3'd3);
        decide(64, WINDOW - 16);
        enable = 1'b0;
        decide(64, 1);
        enable = 1'b1;
        decide(64, WINDOW - 16);
        $display("restarted %0d %0d", strength, steps);

        // A change of the amplitude restarts the window too
        start(3'd3);
        decide(64, WINDOW - 16);
        amplitude = 3'd2;
        decide(64, WINDOW - 16);
        $display("amplitude_restart %0d %0d", strength, steps);
        amplitude = 3'd1;

        // A load sets the strength and restarts the window
        start(3'd3);
        decide(64, WINDOW - 16);
        load          = 1'b1;
        load_strength = 3'd6;
        decide(64, 1);
        load = 1'b0;
        decide(64, WINDOW - 16);
        $display("loaded %0d %0d", strength, steps);
        $finish;
    end

endmodule
