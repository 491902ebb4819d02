`timescale 1ns / 1ps
// Test-mode bench around dsadc_ctrl inside ngspice (d_cosim with Icarus).
// It plays the production tester: after reset it enters test mode and either reads unit UNIT
// against unit REF or, with SWEEP, runs the six-unit sweep and reads the registers back.
// d_cosim maps the first node of each list to the vector's most significant bit.

module testmode_tester
    import dsadc_regs::*;
#(
    parameter int UNIT  = 4,
    parameter int REF   = 5,
    parameter bit HOLD  = 1'b1,
    parameter bit SWEEP = 1'b0
) (
    input  logic [13:0] din,
    output logic [30:0] dout
);

    logic        clk;
    logic        rst_n;
    logic [5:0]  q1;
    logic [5:0]  q2;
    assign {clk, rst_n, q1, q2} = din;

    logic        bus_sel;
    logic        bus_we;
    logic [3:0]  bus_addr;
    logic [15:0] bus_wdata;
    logic [15:0] bus_rdata;
    logic        test_short;
    logic        test_reset;
    logic [5:0]  force_en;
    logic [5:0]  force_val;
    logic [15:0] dout1;
    logic [15:0] dout2;

    dsadc_ctrl ctrl (.*);

    // Tester sequence: control word, a settling wait, start, then poll for done. The wait
    // lets the bias and both CMFB loops settle from the bench's start before the reading.
    localparam int SETTLE_CLOCKS = 12;

    // After a sweep the six unit errors and CLOSURE come out one after another, each held
    // on the outputs for four clocks from the edge that raises done.
    localparam int WORDS = 7;

    logic [2:0]  step;
    logic [3:0]  wait_count;
    logic [2:0]  word;
    logic [1:0]  word_clock;
    logic        done;
    logic [15:0] reading;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step       <= '0;
            wait_count <= '0;
            word       <= '0;
            word_clock <= '0;
            bus_sel    <= 1'b0;
            bus_we     <= 1'b0;
            bus_addr   <= '0;
            bus_wdata  <= '0;
            done       <= 1'b0;
            reading    <= '0;
        end else begin
            case (step)
                3'd0: begin
                    bus_sel   <= 1'b1;
                    bus_we    <= 1'b1;
                    bus_addr  <= ADDR_CTRL;
                    bus_wdata <= 16'({HOLD, 3'(REF), 3'(UNIT), 1'b0, 1'b1});
                    step      <= 3'd1;
                end
                3'd1: begin
                    bus_we     <= 1'b0;
                    wait_count <= wait_count + 4'd1;
                    if (wait_count == 4'(SETTLE_CLOCKS - 1))
                        step <= 3'd2;
                end
                3'd2: begin
                    bus_we    <= 1'b1;
                    bus_addr  <= ADDR_CMD;
                    bus_wdata <= SWEEP ? 16'd2 : 16'd1;
                    step      <= 3'd3;
                end
                3'd3: begin
                    bus_we    <= 1'b0;
                    bus_addr  <= ADDR_STATUS;
                    step      <= 3'd4;
                end
                3'd4: begin
                    if (bus_rdata[1]) begin
                        if (SWEEP) begin
                            bus_we    <= 1'b1;
                            bus_addr  <= ADDR_ERROR_SEL;
                            bus_wdata <= '0;
                            step      <= 3'd7;
                        end else begin
                            bus_addr <= ADDR_READING;
                            step     <= 3'd5;
                        end
                    end
                end
                3'd5: begin
                    reading <= bus_rdata;
                    done    <= 1'b1;
                    step    <= 3'd6;
                end

                // sweep read-back: select, read, hold, next
                3'd7: begin
                    word_clock <= word_clock + 2'd1;
                    case (word_clock)
                        2'd0: begin
                            bus_we   <= 1'b0;
                            bus_addr <= word == 3'(WORDS - 1) ? ADDR_CLOSURE : ADDR_ERROR;
                        end
                        2'd1: begin
                            reading <= bus_rdata;
                            done    <= 1'b1;
                        end
                        2'd3: begin
                            if (word == 3'(WORDS - 1)) begin
                                step <= 3'd6;
                            end else begin
                                word      <= word + 3'd1;
                                bus_we    <= 1'b1;
                                bus_addr  <= ADDR_ERROR_SEL;
                                bus_wdata <= 16'(word + 3'd1);
                            end
                        end
                        default: ;
                    endcase
                end
                default: ;
            endcase
        end
    end

    assign dout = {test_short, test_reset, force_en, force_val, done, reading};

endmodule
