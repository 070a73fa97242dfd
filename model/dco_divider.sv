// ============================================================================
// dco_divider.sv  -  behavioural ring DCO and divider for the loop decks
// ============================================================================

`timescale 1ps/1fs

module dco_divider #(
    parameter real T_FAST_PS    = 228.5,    // mean period at fine 0
    parameter real T_SLOW_PS    = 261.1,    // mean period at fine 1023
    parameter real KP0          = 1.0e-4,   // proportional step at each strength
    parameter real KP1          = 1.2e-4,
    parameter real KP2          = 3.0e-4,
    parameter real KP3          = 4.0e-4,
    parameter real START_PS     = 1000.0,   // first DCO edge
    parameter real DIV_DELAY_PS = 30.0      // DCO edge to div_out edge
) (
    input  logic       prop_up,
    input  logic [9:0] fine,
    input  logic [1:0] prop_str,
    input  logic [4:0] mod,
    output logic       dco_clk,
    output logic       div_out
);

    // Period from the codes
    // The ring's period is close to linear in its load, so the mean period is
    // interpolated in the fine code, and the pair moves it by -+Kp/2.
    function automatic real period_ps();
        real mean;
        real kp;
        mean = T_FAST_PS + (T_SLOW_PS - T_FAST_PS) * fine / 1023.0;
        case (prop_str)
            2'd0:    kp = KP0;
            2'd1:    kp = KP1;
            2'd2:    kp = KP2;
            default: kp = KP3;
        endcase
        return prop_up ? mean / (1.0 + kp / 2.0) : mean / (1.0 - kp / 2.0);
    endfunction

    // Divider
    // The word on mod at div_out edge k sets the period from edge k+1 to
    // edge k+2. div_out falls three DCO periods before the end of a period.
    int  count;
    int  modulus_now;
    int  modulus_next;
    real edge_time;

    initial begin
        dco_clk = 1'b0;
        div_out = 1'b0;
        #(START_PS);
        modulus_now  = mod;
        modulus_next = mod;
        count        = 0;
        edge_time    = $realtime;
        forever begin
            dco_clk = 1'b1;
            count   = count + 1;
            if (count == modulus_now) begin
                count        = 0;
                modulus_now  = modulus_next;
                modulus_next = mod;
                div_out <= #(DIV_DELAY_PS) 1'b1;
            end else if (count == modulus_now - 3) begin
                div_out <= #(DIV_DELAY_PS) 1'b0;
            end
            edge_time = edge_time + period_ps();
            #((edge_time - $realtime) / 2.0);
            dco_clk = 1'b0;
            #(edge_time - $realtime);
        end
    end

endmodule
