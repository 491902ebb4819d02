`timescale 1ns / 1ps
// Real-number model of the modulator, one step per half-period.
// It follows the loop equations of the architecture. Every non-ideal term is a variable
// that the bench sets from block simulations; left alone, the model is the ideal loop.

module dsadc_model #(
    parameter real K1     = 1.0 / 6.0,
    parameter real B1     = 1.0 / 6.0,
    parameter real K2     = 3.0,
    parameter real B2     = 1.25,
    parameter real B3     = 0.75,
    parameter real LAMBDA = 0.5,

    // capacitance on each summing node against its integrating capacitor:
    // floating branches, the common-mode cap (on the node in phase 1 only),
    // sampler2's bottom-plate caps and the b3 caps that never leave the node
    parameter real ALPHA1_FLOATING = 900.0 / 2700.0,
    parameter real ALPHA1_COMMON   = 150.0 / 2700.0,
    parameter real ALPHA2_FLOATING = 183.0 / 298.0,
    parameter real ALPHA2_SAMPLED  = 447.0 / 298.0,
    parameter real ALPHA2_DIRECT   = 109.0 / 298.0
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

    // set by the bench; all in full-scale units (0.6 V differential)
    real unit_error [6];       // b1 unit charges against their mean
    real input_error;          // input units against the DAC units
    real offset_fs;            // input-referred offset
    real threshold [6];        // effective quantizer thresholds
    real ota1_error [4];       // OTA1 summing-node error against X1, cubic
    real ota2_error [4];       // OTA2 summing-node error against X2, cubic
    real settle_residue;       // share of integrator 1's step left at the sampling edge
    real noise_fs;             // input-referred thermal noise per half-period, rms
    bit  noise_on;
    int  noise_seed;

    // largest |X1| and |V| (OUT2 at the strobe, with the b3 branch's step) since the bench
    // last cleared them, in full-scale units
    real x1_peak, v_peak;

    initial begin
        foreach (unit_error[k]) unit_error[k] = 0.0;
        foreach (threshold[k]) threshold[k] = LAMBDA * (2 * k - 5) / 6.0;
        foreach (ota1_error[k]) ota1_error[k] = 0.0;
        foreach (ota2_error[k]) ota2_error[k] = 0.0;
        input_error = 0.0;
        offset_fs = 0.0;
        settle_residue = 0.0;
        noise_fs = 0.0;
        noise_on = 0;
        noise_seed = 1;
        x1_peak = 0.0;
        v_peak = 0.0;
    end

    real x1, x2, x1_sampled, u_last, dac1_last, dac2_last;
    logic [5:0] d, decision, decision2;
    initial begin
        x1 = 0.0; x2 = 0.0; x1_sampled = 0.0; u_last = 0.0; dac1_last = 0.0; dac2_last = 0.0;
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
            bits[k] = v > threshold[k];
        return bits;
    endfunction

    function automatic real error1(input real x);
        return ota1_error[0] + x * (ota1_error[1] + x * (ota1_error[2] + x * ota1_error[3]));
    endfunction

    function automatic real error2(input real x);
        return ota2_error[0] + x * (ota2_error[1] + x * (ota2_error[2] + x * ota2_error[3]));
    endfunction

    function automatic real gaussian();
        return $itor($dist_normal(noise_seed, 0, 1000000)) / 1.0e6;
    endfunction

    // Charge balance of an integrator whose OTA leaves the error e(x) = x / A on its summing
    // nodes. The integrating cap holds x + e, caps that are reset take e(n), floating caps
    // swap sides and take e(n) + e(n-1), and caps that stay on the node take e(n) - e(n-1).
    // Two fixed-point steps are plenty because e is below 1 % of x.
    function automatic real integrate1(input real x, input real step, input bit common_on);
        real start, next;
        start = error1(x);
        next = x + step;
        repeat (2)
            next = x + step - (error1(next) - start)
                 - ALPHA1_FLOATING * (error1(next) + start)
                 - (common_on ? ALPHA1_COMMON : 0.0) * error1(next);
        return next;
    endfunction

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    function automatic real integrate2(input real x, input real step);
        real start, next;
        start = error2(x);
        next = x + step;
        repeat (2)
            next = x + step - (1.0 + ALPHA2_DIRECT) * (error2(next) - start)
                 - ALPHA2_FLOATING * (error2(next) + start)
                 - ALPHA2_SAMPLED * error2(next);
        return next;
    endfunction

    // one half-period: D(n) = Y(n-1) feeds all three branches
    task automatic half_period(input bit phase1, output logic [5:0] y);
        real u, dac1, dac2, x1_last, x1_start, v;
        u = (test_short ? 0.0 : vin_fs) + offset_fs;
        if (noise_on)
            u += noise_fs * gaussian();
        dac1    = level(d, 1);
        dac2    = level(d, 0);
        x1_last  = x1_sampled;
        x1_start = x1;
        x1 = integrate1(x1, K1 * (1.0 + input_error) * (u + u_last) - B1 * (dac1 + dac1_last), phase1);
        x2 = integrate2(x2, LAMBDA * K2 * x1_last - LAMBDA * B2 * (dac2 + dac2_last));

        // reset switches hold both integrators at zero for the whole half-period
        if (test_reset) begin
            x1 = 0.0;
            x2 = 0.0;
            x1_start = 0.0;
        end

        // integrator 2 samples X1 before integrator 1 has settled completely
        x1_sampled = x1 - settle_residue * (x1 - x1_start);

        v  = x2 - LAMBDA * B3 * dac2;
        y  = quantize(v);
        if (magnitude(x1) > x1_peak) x1_peak = magnitude(x1);
        if (magnitude(v) > v_peak) v_peak = magnitude(v);
        u_last    = u;
        dac1_last = dac1;
        dac2_last = dac2;
        d = (y & ~force_en) | (force_val & force_en);
    endtask

    // phase 1 ends on the falling edge, phase 2 on the rising edge
    always @(posedge clk) half_period(0, decision2);

    always @(negedge clk) begin
        half_period(1, decision);
        q1 <= decision;
        q2 <= decision2;
    end

endmodule
