`timescale 1ns / 1ps
// Test-mode bench around dsadc_ctrl inside ngspice (d_cosim with Icarus).
// It plays the production tester: after reset it enters test mode, starts one
// reading of unit UNIT against unit REF and leaves the result on its outputs.
// d_cosim maps the first node of each list to the vector's most significant bit.

module testmode_tester #(
    parameter int UNIT = 2,
    parameter int REF  = 3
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

    logic [2:0] step;
    logic [3:0] wait_count;
    logic       done;
    logic [15:0] reading;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step       <= '0;
            wait_count <= '0;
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
                    bus_addr  <= 4'h0;
                    bus_wdata <= 16'({3'(REF), 3'(UNIT), 1'b0, 1'b1});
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
                    bus_addr  <= 4'h1;
                    bus_wdata <= 16'd1;
                    step      <= 3'd3;
                end
                3'd3: begin
                    bus_we    <= 1'b0;
                    bus_addr  <= 4'h2;
                    step      <= 3'd4;
                end
                3'd4: begin
                    if (bus_rdata[1]) begin
                        bus_addr <= 4'h3;
                        step     <= 3'd5;
                    end
                end
                3'd5: begin
                    reading <= bus_rdata;
                    done    <= 1'b1;
                    step    <= 3'd6;
                end
                default: ;
            endcase
        end
    end

    assign dout = {test_short, test_reset, force_en, force_val, done, reading};

endmodule
