`timescale 1ns / 1ps
// Real-number model of the modulator, one step per half-period.
// It follows the loop equations of the architecture with six DAC units whose
// charges carry their own errors; the first cut has ideal OTAs and comparators.

module dsadc_model #(
    parameter real K1     = 1.0 / 6.0,
    parameter real B1     = 1.0 / 6.0,
    parameter real K2     = 3.0,
    parameter real B2     = 1.25,
    parameter real B3     = 0.75,
    parameter real LAMBDA = 0.5
) (
    input  logic       clk,
    input  real        vin_fs,
    input  logic       test_short,
    input  logic       test_reset,
    input  logic [5:0] force_en,
    input  logic [5:0] force_val,
    output logic [5:0] q1,
    output logic [5:0] q2
);

    // unit charges relative to nominal, set by the bench
    real unit_error [6];
    real offset_fs;
    initial begin
        foreach (unit_error[k]) unit_error[k] = 0.0;
        offset_fs = 0.0;
    end

    real x1, x2, u_last, dac1_last, dac2_last;
    logic [5:0] d, decision, decision2;
    initial begin
        x1 = 0.0; x2 = 0.0; u_last = 0.0; dac1_last = 0.0; dac2_last = 0.0;
        d = 6'b000111;
        q1 = '0;
        q2 = '0;
    end

    function automatic real level(input logic [5:0] bits, input bit with_errors);
        real sum = 0.0;
        for (int k = 0; k < 6; k++)
            sum += (bits[k] ? 1.0 : -1.0) * (1.0 + (with_errors ? unit_error[k] : 0.0));
        return sum / 6.0;
    endfunction

    function automatic logic [5:0] quantize(input real v);
        logic [5:0] bits;
        for (int k = 0; k < 6; k++)
            bits[k] = v > LAMBDA * (2 * k - 5) / 6.0;
        return bits;
    endfunction

    // one half-period: D(n) = Y(n-1) feeds all three branches
    task automatic half_period(output logic [5:0] y);
        real u, dac1, dac2, x1_last, v;
        u       = (test_short ? 0.0 : vin_fs) + offset_fs;
        dac1    = level(d, 1);
        dac2    = level(d, 0);
        x1_last = x1;
        x1 = x1 + K1 * (u + u_last) - B1 * (dac1 + dac1_last);
        x2 = x2 + LAMBDA * K2 * x1_last - LAMBDA * B2 * (dac2 + dac2_last);

        // reset switches hold both integrators at zero for the whole half-period
        if (test_reset) begin
            x1 = 0.0;
            x2 = 0.0;
        end

        v  = x2 - LAMBDA * B3 * dac2;
        y  = quantize(v);
        u_last    = u;
        dac1_last = dac1;
        dac2_last = dac2;
        d = (y & ~force_en) | (force_val & force_en);
    endtask

    // phase 1 ends on the falling edge, phase 2 on the rising edge
    always @(posedge clk) half_period(decision2);

    always @(negedge clk) begin
        half_period(decision);
        q1 <= decision;
        q2 <= decision2;
    end

endmodule
