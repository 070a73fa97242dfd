// ============================================================================
// registers.sv  -  register bus on clk_ref with range checks
// ============================================================================

`timescale 1ps/1fs

module registers #(
    parameter logic [20:0] FCW           = 21'h0FFC00,
    parameter logic [15:0] DTC_GAIN      = 16'd21288,
    parameter logic [15:0] GAIN_MIN      = 16'd6400,
    parameter logic [15:0] GAIN_MAX      = 16'd65408,
    parameter logic [2:0]  PROP_STR      = 3'd3,
    parameter logic [3:0]  SHIFT         = 4'd7,
    parameter logic [3:0]  ACQ_SHIFT     = 4'd4,
    parameter logic [3:0]  DRIFT_SHIFT   = 4'd3,
    parameter logic [3:0]  HOP_SHIFT     = 4'd1,
    parameter logic [7:0]  CAL_TARGET    = 8'd128,
    parameter bit          CAL_ENABLE    = 1'b1,
    parameter logic [2:0]  CAL_AMPLITUDE = 3'd1,
    parameter logic [3:0]  LMS_SHIFT     = 4'd2,
    parameter logic [11:0] ACQ_PERIODS   = 12'd64,
    parameter logic [9:0]  BAND_STEP     = 10'd768
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  addr,
    input  logic [15:0] wdata,
    input  logic        wr,
    output logic [15:0] rdata,

    input  logic [3:0]  state,
    input  logic        locked,
    input  logic        cal_fail,
    input  logic        lor,
    input  logic        hop_allowed,
    input  logic [4:0]  band,
    input  logic [9:0]  fine,
    input  logic [15:0] gain,
    input  logic [9:0]  count_difference,
    input  logic [2:0]  strength_now,
    input  logic        gear,
    input  logic        drift,
    input  logic [9:0]  band_step_now,
    input  logic [15:0] lsb_now,

    output logic [20:0] fcw,
    output logic        fcw_write,
    output logic        gain_write,
    output logic [15:0] gain_word,
    output logic [2:0]  prop_str,
    output logic        strength_write,
    output logic [3:0]  shift,
    output logic [3:0]  acq_shift,
    output logic [3:0]  drift_shift,
    output logic [3:0]  hop_shift,
    output logic [7:0]  cal_target,
    output logic        cal_enable,
    output logic [2:0]  cal_amplitude,
    output logic [3:0]  lms_shift,
    output logic        lms_enable,
    output logic [11:0] acq_periods,
    output logic [9:0]  band_step,
    output logic        band_step_write,
    output logic        hop,
    output logic [2:0]  hop_slot,
    output logic        table_write,
    output logic [2:0]  table_slot,
    output logic [2:0]  table_field,
    output logic [15:0] table_data,
    output logic        refused
);

    // ------------------------------------------------------------------------
    // Address map
    // ------------------------------------------------------------------------
    localparam logic [4:0] ADDR_STATUS         = 5'h00;
    localparam logic [4:0] ADDR_FCW_INTEGER    = 5'h01;
    localparam logic [4:0] ADDR_FCW_FRACTION   = 5'h02;
    localparam logic [4:0] ADDR_GAIN           = 5'h03;
    localparam logic [4:0] ADDR_STRENGTH       = 5'h04;
    localparam logic [4:0] ADDR_SHIFT          = 5'h05;
    localparam logic [4:0] ADDR_LMS            = 5'h06;
    localparam logic [4:0] ADDR_ACQ_PERIODS    = 5'h07;
    localparam logic [4:0] ADDR_BAND_STEP      = 5'h08;
    localparam logic [4:0] ADDR_HOP            = 5'h09;
    localparam logic [4:0] ADDR_TABLE_SLOT     = 5'h0A;
    localparam logic [4:0] ADDR_TABLE_BAND     = 5'h0B;
    localparam logic [4:0] ADDR_TABLE_FINE     = 5'h0C;
    localparam logic [4:0] ADDR_TABLE_GAIN     = 5'h0D;
    localparam logic [4:0] ADDR_TABLE_FCW_HIGH = 5'h0E;
    localparam logic [4:0] ADDR_TABLE_FCW_LOW  = 5'h0F;
    localparam logic [4:0] ADDR_ERROR          = 5'h10;
    localparam logic [4:0] ADDR_GAIN_NOW       = 5'h11;
    localparam logic [4:0] ADDR_CODES_NOW      = 5'h12;
    localparam logic [4:0] ADDR_COUNT          = 5'h13;
    localparam logic [4:0] ADDR_CAL            = 5'h14;
    localparam logic [4:0] ADDR_TABLE_STRENGTH = 5'h15;
    localparam logic [4:0] ADDR_STRENGTH_NOW   = 5'h16;
    localparam logic [4:0] ADDR_DITHER         = 5'h17;
    localparam logic [4:0] ADDR_TABLE_STEP     = 5'h18;
    localparam logic [4:0] ADDR_TABLE_LSB      = 5'h19;
    localparam logic [4:0] ADDR_LSB_NOW        = 5'h1A;

    // Table field of TABLE_STRENGTH, after the five of TABLE_BAND onward
    localparam logic [2:0] FIELD_STRENGTH      = 3'd5;
    localparam logic [2:0] FIELD_BAND_STEP     = 3'd6;
    localparam logic [2:0] FIELD_LSB           = 3'd7;

    // ------------------------------------------------------------------------
    // Range check
    // ------------------------------------------------------------------------
    logic accepted;

    function automatic logic gain_in_range(input logic [15:0] word);
        return word >= GAIN_MIN && word <= GAIN_MAX;
    endfunction

    always_comb begin
        case (addr)
            ADDR_FCW_INTEGER,
            ADDR_TABLE_FCW_HIGH: accepted = wdata >= 16'd8 && wdata <= 16'd15;
            ADDR_FCW_FRACTION,
            ADDR_TABLE_FCW_LOW:  accepted = 1'b1;
            ADDR_GAIN,
            ADDR_TABLE_GAIN:     accepted = gain_in_range(wdata);
            ADDR_STRENGTH:       accepted = wdata <= 16'd7;
            ADDR_SHIFT:          accepted = wdata[3:0] <= 4'd10 && wdata[7:4] <= 4'd10
                                            && wdata[11:8] <= 4'd10 && wdata[15:12] <= 4'd10;
            ADDR_CAL:            accepted = wdata <= 16'h01FF;
            ADDR_TABLE_STRENGTH: accepted = wdata <= 16'd7;
            ADDR_TABLE_STEP:     accepted = wdata >= 16'd256 && wdata <= 16'd1023;
            ADDR_TABLE_LSB:      accepted = 1'b1;
            ADDR_DITHER:         accepted = wdata <= 16'd7;
            ADDR_LMS:            accepted = wdata <= 16'h001F && wdata[3:0] <= 4'd12;
            ADDR_ACQ_PERIODS:    accepted = wdata >= 16'd1 && wdata <= 16'd4095;
            ADDR_BAND_STEP:      accepted = wdata >= 16'd256 && wdata <= 16'd1023;
            ADDR_HOP:            accepted = wdata <= 16'd7 && hop_allowed;
            ADDR_TABLE_SLOT:     accepted = wdata <= 16'd7;
            ADDR_TABLE_BAND:     accepted = wdata <= 16'd31;
            ADDR_TABLE_FINE:     accepted = wdata <= 16'd1023;
            ADDR_ERROR:          accepted = wdata == 16'd0;
            default:             accepted = 1'b0;
        endcase
    end

    // ------------------------------------------------------------------------
    // Write
    // ------------------------------------------------------------------------
    // A refused write leaves every register as it was, and sets the error
    // flag with its address until a write of 0 to the error register.
    logic [4:0] refused_addr;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fcw            <= FCW;
            fcw_write      <= 1'b0;
            gain_write     <= 1'b0;
            gain_word      <= DTC_GAIN;
            prop_str       <= PROP_STR;
            strength_write <= 1'b0;
            shift          <= SHIFT;
            acq_shift      <= ACQ_SHIFT;
            drift_shift    <= DRIFT_SHIFT;
            hop_shift      <= HOP_SHIFT;
            cal_target     <= CAL_TARGET;
            cal_enable     <= CAL_ENABLE;
            cal_amplitude  <= CAL_AMPLITUDE;
            lms_shift      <= LMS_SHIFT;
            lms_enable     <= 1'b1;
            acq_periods    <= ACQ_PERIODS;
            band_step      <= BAND_STEP;
            band_step_write <= 1'b0;
            hop            <= 1'b0;
            hop_slot       <= '0;
            table_write    <= 1'b0;
            table_slot     <= '0;
            table_field    <= '0;
            table_data     <= '0;
            refused        <= 1'b0;
            refused_addr   <= '0;
        end else begin
            fcw_write      <= 1'b0;
            gain_write     <= 1'b0;
            strength_write <= 1'b0;
            band_step_write <= 1'b0;
            hop            <= 1'b0;
            table_write    <= 1'b0;
            if (wr && !accepted) begin
                refused      <= 1'b1;
                refused_addr <= addr;
            end else if (wr) begin
                case (addr)
                    ADDR_FCW_INTEGER:  begin fcw[20:16] <= wdata[4:0]; fcw_write <= 1'b1; end
                    ADDR_FCW_FRACTION: begin fcw[15:0]  <= wdata;      fcw_write <= 1'b1; end
                    ADDR_GAIN:         begin gain_word  <= wdata;      gain_write <= 1'b1; end
                    ADDR_STRENGTH:     begin prop_str <= wdata[2:0]; strength_write <= 1'b1; end
                    ADDR_SHIFT:        begin
                        shift       <= wdata[3:0];
                        acq_shift   <= wdata[7:4];
                        drift_shift <= wdata[11:8];
                        hop_shift   <= wdata[15:12];
                    end
                    ADDR_CAL:          begin cal_target <= wdata[7:0]; cal_enable <= wdata[8]; end
                    ADDR_DITHER:       cal_amplitude <= wdata[2:0];
                    ADDR_TABLE_STRENGTH: begin
                        table_write <= 1'b1;
                        table_field <= FIELD_STRENGTH;
                        table_data  <= wdata;
                    end
                    ADDR_TABLE_STEP:   begin
                        table_write <= 1'b1;
                        table_field <= FIELD_BAND_STEP;
                        table_data  <= wdata;
                    end
                    ADDR_TABLE_LSB:    begin
                        table_write <= 1'b1;
                        table_field <= FIELD_LSB;
                        table_data  <= wdata;
                    end
                    ADDR_LMS:          begin lms_shift <= wdata[3:0]; lms_enable <= wdata[4]; end
                    ADDR_ACQ_PERIODS:  acq_periods <= wdata[11:0];
                    ADDR_BAND_STEP:    begin band_step <= wdata[9:0]; band_step_write <= 1'b1; end
                    ADDR_HOP:          begin hop <= 1'b1; hop_slot <= wdata[2:0]; end
                    ADDR_TABLE_SLOT:   table_slot <= wdata[2:0];
                    ADDR_ERROR:        begin refused <= 1'b0; refused_addr <= '0; end
                    ADDR_TABLE_BAND,
                    ADDR_TABLE_FINE,
                    ADDR_TABLE_GAIN,
                    ADDR_TABLE_FCW_HIGH,
                    ADDR_TABLE_FCW_LOW: begin
                        table_write <= 1'b1;
                        table_field <= 3'(addr - ADDR_TABLE_BAND);
                        table_data  <= wdata;
                    end
                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Read
    // ------------------------------------------------------------------------
    always_comb begin
        case (addr)
            ADDR_STATUS:         rdata = {3'd0, band, refused, lor, cal_fail, locked, state};
            ADDR_FCW_INTEGER:    rdata = {11'd0, fcw[20:16]};
            ADDR_FCW_FRACTION:   rdata = fcw[15:0];
            ADDR_GAIN:           rdata = gain_word;
            ADDR_STRENGTH:       rdata = {13'd0, prop_str};
            ADDR_SHIFT:          rdata = {hop_shift, drift_shift, acq_shift, shift};
            ADDR_LMS:            rdata = {11'd0, lms_enable, lms_shift};
            ADDR_ACQ_PERIODS:    rdata = {4'd0, acq_periods};
            ADDR_BAND_STEP:      rdata = {6'd0, band_step_now};
            ADDR_HOP:            rdata = {13'd0, hop_slot};
            ADDR_TABLE_SLOT:     rdata = {13'd0, table_slot};
            ADDR_ERROR:          rdata = {refused, 10'd0, refused_addr};
            ADDR_GAIN_NOW:       rdata = gain;
            ADDR_CODES_NOW:      rdata = {1'b0, band, fine};
            ADDR_COUNT:          rdata = {6'd0, count_difference};
            ADDR_CAL:            rdata = {7'd0, cal_enable, cal_target};
            ADDR_STRENGTH_NOW:   rdata = {11'd0, drift, gear, strength_now};
            ADDR_DITHER:         rdata = {13'd0, cal_amplitude};
            ADDR_LSB_NOW:        rdata = lsb_now;
            default:             rdata = 16'd0;
        endcase
    end

endmodule
