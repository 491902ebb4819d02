// Control logic of the telemetry delta-sigma ADC.
// In normal operation it maps the two thermometer codes of every clock period
// through a seven-entry correction table. In test mode it shorts the input,
// forces one DAC unit against a reference unit with opposite polarity, and
// reads the small charge difference as an incremental converter: each of two
// or four chop states resets both integrators, then weights the four free
// units' codes with a linearly falling window (a cascade of two integrators),
// and half the difference of the state sums is the reading. A sweep reads every
// unit against its neighbour into six unit-error registers, whose sum is the
// closure check.

module dsadc_ctrl
    import dsadc_regs::*;
(
    input  logic        clk,
    input  logic        rst_n,

    input  logic [5:0]  q1,
    input  logic [5:0]  q2,

    input  logic        bus_sel,
    input  logic        bus_we,
    input  logic [3:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,

    output logic        test_short,
    output logic        test_reset,
    output logic [5:0]  force_en,
    output logic [5:0]  force_val,

    output logic [15:0] dout1,
    output logic [15:0] dout2
);

    // Forcing and reset start on one edge; the reset holds both integrators at zero for
    // two clocks and the third releases it. 96 weighted half-periods a state; the window
    // sums to 96 * 97 / 2 = 4656.
    localparam int RESET_CLOCKS = 3;
    localparam int ACCUM_HALVES = 96;
    localparam int ACCUM_CLOCKS = ACCUM_HALVES / 2 + 1;

    typedef enum logic [1:0] {IDLE, RESET, ACCUM} state_t;

    // registers
    logic        test_mode;
    logic        chop4;
    logic        hold;
    logic [2:0]  unit_sel;
    logic [2:0]  ref_sel;
    logic        done;
    logic signed [15:0] reading;
    logic signed [15:0] unit_error [6];
    logic [2:0]  error_sel;
    logic signed [15:0] table_level [7];

    // sequencer
    state_t      state;
    logic [6:0]  count;
    logic [1:0]  chop;
    logic signed [16:0] sum;
    logic signed [18:0] diff;

    logic        start_one;
    logic        start_all;
    logic        sweep;
    logic [2:0]  active_unit;
    logic [2:0]  active_ref;
    logic        polarity;
    logic        last_chop;
    logic [5:0]  pair_mask;
    logic [5:0]  free_mask;
    logic [5:0]  hold_value;

    assign start_one = bus_sel && bus_we && bus_addr == ADDR_CMD && bus_wdata[0];
    assign start_all = bus_sel && bus_we && bus_addr == ADDR_CMD && bus_wdata[1];
    // chop order + - - +, so a linear drift cancels over four states
    assign polarity  = ~(chop[0] ^ chop[1]);
    assign last_chop = chop4 ? chop == 2'd3 : chop == 2'd1;
    assign pair_mask = (6'b1 << active_unit) | (6'b1 << active_ref);
    assign free_mask = ~pair_mask;

    // balanced hold pattern: the two lowest free units high, the other two low
    always_comb begin
        int high;
        high = 0;
        hold_value = '0;
        for (int k = 0; k < 6; k++)
            if (free_mask[k] && high < 2) begin
                hold_value[k] = 1'b1;
                high++;
            end
    end

    // Falling window, two codes per clock. At the first clock after the reset q1 holds
    // the first free half-period and q2 the last reset one, which gets no weight.
    logic [6:0]  weight1;
    logic [6:0]  weight2;
    logic signed [3:0] free1;
    logic signed [3:0] free2;

    always_comb begin
        weight1 = 7'(ACCUM_HALVES - 2 * count);
        weight2 = count == 7'd0 ? 7'd0 : 7'(ACCUM_HALVES + 1 - 2 * count);
    end

    function automatic logic signed [3:0] free_sum(input logic [5:0] code, input logic [5:0] mask);
        logic [2:0] ones;
        ones = '0;
        for (int k = 0; k < 6; k++)
            ones += 3'(code[k] & mask[k]);
        return 4'(2 * ones) - 4'sd4;
    endfunction

    assign free1 = free_sum(q1, free_mask);
    assign free2 = free_sum(q2, free_mask);

    logic signed [16:0] state_sum;
    logic signed [18:0] diff_next;
    logic signed [15:0] reading_next;

    always_comb begin
        state_sum = sum + 17'(signed'({1'b0, weight1}) * free1)
                        + 17'(signed'({1'b0, weight2}) * free2);
        diff_next = polarity ? diff - 19'(state_sum) : diff + 19'(state_sum);
        reading_next = chop4 ? 16'(diff_next >>> 2) : 16'(diff_next >>> 1);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            count     <= '0;
            chop      <= '0;
            sum       <= '0;
            diff      <= '0;
            done      <= 1'b0;
            reading   <= '0;
            sweep     <= 1'b0;
            active_unit <= 3'd0;
            active_ref  <= 3'd1;
            for (int k = 0; k < 6; k++)
                unit_error[k] <= '0;
            force_en   <= '0;
            force_val  <= '0;
            test_reset <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    force_en   <= '0;
                    test_reset <= 1'b0;
                    if ((start_one || start_all) && test_mode) begin
                        state <= RESET;
                        count <= '0;
                        chop  <= '0;
                        diff  <= '0;
                        done  <= 1'b0;
                        sweep <= start_all;
                        active_unit <= start_all ? 3'd0 : unit_sel;
                        active_ref  <= start_all ? 3'd1 : ref_sel;
                    end
                end

                // With HOLD the free units are forced too while the integrators are held at zero,
                // so that the DAC enters each chop state with the same code. Left to their
                // comparators in the model, they toggle between two codes for every pair but
                // units 2 and 3, and the code they are released on moves a reading by about
                // 1 % of a unit.
                RESET: begin
                    force_en   <= hold && count != 7'(RESET_CLOCKS - 1) ? 6'h3f : pair_mask;
                    force_val  <= (polarity ? (6'b1 << active_unit) : (6'b1 << active_ref))
                                | (hold && count != 7'(RESET_CLOCKS - 1) ? hold_value : 6'd0);
                    test_reset <= count != 7'(RESET_CLOCKS - 1);
                    sum        <= '0;
                    if (count == 7'(RESET_CLOCKS - 1)) begin
                        state <= ACCUM;
                        count <= '0;
                    end else begin
                        count <= count + 7'd1;
                    end
                end

                ACCUM: begin
                    sum <= state_sum;
                    if (count == 7'(ACCUM_CLOCKS - 1)) begin
                        count <= '0;
                        diff  <= diff_next;
                        if (last_chop) begin
                            reading <= reading_next;
                            unit_error[active_unit] <= reading_next;
                            if (sweep && active_unit != 3'd5) begin
                                state <= RESET;
                                chop  <= '0;
                                diff  <= '0;
                                active_unit <= active_unit + 3'd1;
                                // unit 5 reads against unit 0
                                active_ref  <= active_unit == 3'd4 ? 3'd0 : active_unit + 3'd2;
                            end else begin
                                state <= IDLE;
                                done  <= 1'b1;
                            end
                        end else begin
                            state <= RESET;
                            chop  <= chop + 2'd1;
                        end
                    end else begin
                        count <= count + 7'd1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // register bus
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_mode <= 1'b0;
            chop4     <= 1'b0;
            hold      <= 1'b0;
            unit_sel  <= 3'd0;
            ref_sel   <= 3'd1;
            error_sel <= 3'd0;
            for (int c = 0; c < 7; c++)
                table_level[c] <= 16'((2 * c - 6) * 2048);
        end else if (bus_sel && bus_we) begin
            if (bus_addr == ADDR_CTRL) begin
                test_mode <= bus_wdata[0];
                chop4     <= bus_wdata[1];
                hold      <= bus_wdata[8];
                unit_sel  <= bus_wdata[4:2];
                ref_sel   <= bus_wdata[7:5];
            end
            if (bus_addr == ADDR_ERROR_SEL)
                error_sel <= bus_wdata[2:0];
            if (bus_addr >= ADDR_TABLE && bus_addr < ADDR_TABLE + 4'd7)
                table_level[3'(bus_addr - ADDR_TABLE)] <= bus_wdata;
        end
    end

    // closure check
    logic signed [18:0] closure_sum;
    logic signed [15:0] closure;

    always_comb begin
        closure_sum = '0;
        for (int k = 0; k < 6; k++)
            closure_sum += 19'(unit_error[k]);
        if (closure_sum > 19'sd32767)
            closure = 16'sh7fff;
        else if (closure_sum < -19'sd32768)
            closure = 16'sh8000;
        else
            closure = 16'(closure_sum);
    end

    always_comb begin
        bus_rdata = '0;
        if (bus_sel) begin
            case (bus_addr)
                ADDR_CTRL:      bus_rdata = {7'd0, hold, ref_sel, unit_sel, chop4, test_mode};
                ADDR_STATUS:    bus_rdata = {14'd0, done, state != IDLE};
                ADDR_READING:   bus_rdata = reading;
                ADDR_ERROR_SEL: bus_rdata = {13'd0, error_sel};
                ADDR_ERROR:     bus_rdata = error_sel < 3'd6 ? unit_error[error_sel] : '0;
                ADDR_CLOSURE:   bus_rdata = closure;
                default:
                    if (bus_addr >= ADDR_TABLE && bus_addr < ADDR_TABLE + 4'd7)
                        bus_rdata = table_level[3'(bus_addr - ADDR_TABLE)];
            endcase
        end
    end

    assign test_short = test_mode;

    // corrected codes
    function automatic logic [2:0] level(input logic [5:0] code);
        logic [2:0] ones;
        ones = '0;
        for (int k = 0; k < 6; k++)
            ones += 3'(code[k]);
        return ones;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout1 <= '0;
            dout2 <= '0;
        end else begin
            dout1 <= table_level[level(q1)];
            dout2 <= table_level[level(q2)];
        end
    end

endmodule
