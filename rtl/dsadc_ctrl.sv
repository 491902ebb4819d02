// Control logic of the telemetry delta-sigma ADC.
// In normal operation it maps the two thermometer codes of every clock period
// through a seven-entry correction table. In test mode it shorts the input,
// forces one DAC unit against a reference unit with opposite polarity, and
// reads the small charge difference as an incremental converter: each of two
// or four chop states resets both integrators, then weights the four free
// units' codes with a linearly falling window (a cascade of two integrators).
// Half the difference of the state sums is the reading.

module dsadc_ctrl (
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

    localparam logic [3:0] ADDR_CTRL    = 4'h0;
    localparam logic [3:0] ADDR_CMD     = 4'h1;
    localparam logic [3:0] ADDR_STATUS  = 4'h2;
    localparam logic [3:0] ADDR_READING = 4'h3;
    localparam logic [3:0] ADDR_TABLE   = 4'h8;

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
    logic [2:0]  unit_sel;
    logic [2:0]  ref_sel;
    logic        done;
    logic signed [15:0] reading;
    logic signed [15:0] table_level [7];

    // sequencer
    state_t      state;
    logic [6:0]  count;
    logic [1:0]  chop;
    logic signed [16:0] sum;
    logic signed [18:0] diff;

    logic        start;
    logic        polarity;
    logic        last_chop;
    logic [5:0]  pair_mask;
    logic [5:0]  free_mask;

    assign start     = bus_sel && bus_we && bus_addr == ADDR_CMD && bus_wdata[0];
    // chop order + - - +, so a linear drift cancels over four states
    assign polarity  = ~(chop[0] ^ chop[1]);
    assign last_chop = chop4 ? chop == 2'd3 : chop == 2'd1;
    assign pair_mask = (6'b1 << unit_sel) | (6'b1 << ref_sel);
    assign free_mask = ~pair_mask;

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

    always_comb begin
        state_sum = sum + 17'(signed'({1'b0, weight1}) * free1)
                        + 17'(signed'({1'b0, weight2}) * free2);
        diff_next = polarity ? diff - 19'(state_sum) : diff + 19'(state_sum);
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
            force_en  <= '0;
            force_val <= '0;
            test_reset <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    force_en   <= '0;
                    test_reset <= 1'b0;
                    if (start && test_mode) begin
                        state <= RESET;
                        count <= '0;
                        chop  <= '0;
                        diff  <= '0;
                        done  <= 1'b0;
                    end
                end

                RESET: begin
                    force_en   <= pair_mask;
                    force_val  <= polarity ? (6'b1 << unit_sel) : (6'b1 << ref_sel);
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
                            state   <= IDLE;
                            done    <= 1'b1;
                            reading <= chop4 ? 16'(diff_next >>> 2) : 16'(diff_next >>> 1);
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
            unit_sel  <= 3'd0;
            ref_sel   <= 3'd1;
            for (int c = 0; c < 7; c++)
                table_level[c] <= 16'((2 * c - 6) * 2048);
        end else if (bus_sel && bus_we) begin
            if (bus_addr == ADDR_CTRL) begin
                test_mode <= bus_wdata[0];
                chop4     <= bus_wdata[1];
                unit_sel  <= bus_wdata[4:2];
                ref_sel   <= bus_wdata[7:5];
            end
            if (bus_addr >= ADDR_TABLE && bus_addr < ADDR_TABLE + 4'd7)
                table_level[3'(bus_addr - ADDR_TABLE)] <= bus_wdata;
        end
    end

    always_comb begin
        bus_rdata = '0;
        if (bus_sel) begin
            case (bus_addr)
                ADDR_CTRL:    bus_rdata = {8'd0, ref_sel, unit_sel, chop4, test_mode};
                ADDR_STATUS:  bus_rdata = {14'd0, done, state != IDLE};
                ADDR_READING: bus_rdata = reading;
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
