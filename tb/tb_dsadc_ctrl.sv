`timescale 1ns / 1ps
// Self-checking bench of dsadc_ctrl around the real-number model

module tb_dsadc_ctrl;

    import dsadc_regs::*;

    localparam int DRAWS = 100;
    localparam int UNHELD_DRAWS = 10;
    localparam int WINDOW = 96;
    localparam real COUNTS_PER_UNIT = 4656.0;

    // The reading bound is half of testmode_reading's 0.2 %, which leaves the other half to the
    // circuit. The closure sums six readings, so its bound grows with the root of six.
    localparam real READING_BOUND = 0.001;
    localparam real CLOSURE_BOUND = 0.001 * 2.449;

    logic        clk = 0;
    logic        rst_n = 1;
    logic        bus_sel = 0;
    logic        bus_we = 0;
    logic [3:0]  bus_addr = '0;
    logic [15:0] bus_wdata = '0;
    logic [15:0] bus_rdata;
    logic        test_short, test_reset;
    logic [5:0]  force_en, force_val, q1, q2;
    logic [15:0] dout1, dout2;
    real         vin_fs = 0.0;

    always #25 clk = ~clk;

    dsadc_model model (
        .clk(clk), .vin_fs(vin_fs), .test_short(test_short), .test_reset(test_reset),
        .force_en(force_en), .force_val(force_val), .q1(q1), .q2(q2)
    );

    dsadc_ctrl ctrl (.*);

    int failures = 0;
    int unknown_outputs = 0;
    int seed = 7;

    // Tasks are static, because vvp 13.0 crashed in this bench with automatic tasks that wait
    // on the clock.
    task miss(input string text);
        failures++;
        $display("miss: %s", text);
    endtask

    // bus cycles, one clock each
    task write_register(input logic [3:0] addr, input logic [15:0] data);
        @(negedge clk);
        bus_sel = 1; bus_we = 1; bus_addr = addr; bus_wdata = data;
        @(negedge clk);
        bus_sel = 0; bus_we = 0;
    endtask

    task read_register(input logic [3:0] addr, output logic [15:0] data);
        @(negedge clk);
        bus_sel = 1; bus_addr = addr;
        #1 data = bus_rdata;
        @(negedge clk);
        bus_sel = 0;
    endtask

    function int ones(input logic [5:0] code);
        int count;
        count = 0;
        for (int k = 0; k < 6; k++)
            count += code[k];
        return count;
    endfunction

    // reset test
    // outputs 0 to 6 are the ports, 7 to 22 the registers
    logic unknown_seen [23];
    initial foreach (unknown_seen[k]) unknown_seen[k] = 0;

    task check_known(input int index, input string name, input logic [15:0] value);
        if ($isunknown(value) && !unknown_seen[index]) begin
            unknown_seen[index] = 1;
            unknown_outputs++;
            $display("unknown after reset: %s = %b", name, value);
        end
    endtask

    task check_outputs();
        check_known(0, "test_short", 16'(test_short));
        check_known(1, "test_reset", 16'(test_reset));
        check_known(2, "force_en", 16'(force_en));
        check_known(3, "force_val", 16'(force_val));
        check_known(4, "dout1", dout1);
        check_known(5, "dout2", dout2);
        check_known(6, "bus_rdata", bus_rdata);
    endtask

    task reset_test();
        logic [15:0] value;
        #10 rst_n = 0;
        #5 check_outputs();
        #105 rst_n = 1;
        repeat (3) @(posedge clk);
        #1 check_outputs();
        for (int addr = 0; addr < 16; addr++) begin
            read_register(4'(addr), value);
            check_known(7 + addr, $sformatf("register %0d", addr), value);
        end
        repeat (4) @(posedge clk);
        #1 check_outputs();
    endtask

    // Scoreboard of the test mode. Every falling edge delivers two half-periods, the one
    // decided at the rising edge before (q2) and the one just decided (q1). Each is tagged
    // with the forcing and reset that the model saw while deciding it, and the bench builds
    // each chop state's weighted sum from them on its own.
    int   state_sum [$];
    logic [5:0] state_force [$];
    logic in_reset = 0;
    int   free_index = WINDOW;
    logic previous_reset = 0;
    logic [5:0] previous_enable = '0;
    logic [5:0] previous_value = '0;

    task take_half_period(input logic [5:0] code, input logic reset,
                          input logic [5:0] enable, input logic [5:0] value);
        if (reset) begin
            if (!in_reset) begin
                state_sum.push_back(0);
                state_force.push_back(value);
            end
            in_reset = 1;
            free_index = 0;
        end else begin
            in_reset = 0;
            if (free_index < WINDOW && state_sum.size() > 0) begin
                state_sum[state_sum.size() - 1] += (WINDOW - free_index) * (2 * ones(code & ~enable) - 4);
                free_index++;
            end
        end
    endtask

    always @(negedge clk) begin
        #1;
        take_half_period(q2, previous_reset, previous_enable, previous_value);
        take_half_period(q1, test_reset, force_en, force_val);
        previous_reset  = test_reset;
        previous_enable = force_en;
        previous_value  = force_val;
    end

    // expected reading of one unit from its states, first state at index first
    function int expected_reading(input int first, input int states, input int unit);
        int total;
        logic [5:0] forced;
        total = 0;
        for (int s = first; s < first + states; s++) begin
            forced = state_force[s];
            total += forced[unit] ? -state_sum[s] : state_sum[s];
        end
        return states == 4 ? total >>> 2 : total >>> 1;
    endfunction

    // readings against the scoreboard and the known errors
    real error [6];
    real squares = 0.0;
    real worst = 0.0;
    real closure_worst = 0.0;
    real unheld_worst = 0.0;
    int  readings = 0;

    // Without HOLD only the scoreboard is checked, and the miss against the errors is recorded.
    task check_reading(input string what, input logic [15:0] value, input int reference,
                       input int unit, input int ref_unit, input logic hold);
        real miss_unit;
        if ($signed(value) != reference)
            miss($sformatf("%s reads %0d counts, the scoreboard %0d", what, $signed(value), reference));
        miss_unit = $itor($signed(value)) / COUNTS_PER_UNIT - (error[unit] - error[ref_unit]);
        if (!hold) begin
            if ($abs(miss_unit) > unheld_worst)
                unheld_worst = $abs(miss_unit);
            return;
        end
        squares += miss_unit ** 2;
        readings++;
        if ($abs(miss_unit) > worst)
            worst = $abs(miss_unit);
        if ($abs(miss_unit) > READING_BOUND)
            miss($sformatf("%s misses the unit errors by %.4f %% of a unit", what, 100 * miss_unit));
    endtask

    task wait_done(input string what, input int limit, output logic finished);
        logic [15:0] status;
        int polls;
        polls = 0;
        do begin
            read_register(ADDR_STATUS, status);
            polls++;
        end while (!status[1] && polls < limit);
        finished = status[1];
        if (!finished)
            miss($sformatf("%s did not finish within %0d clocks", what, 2 * limit));
    endtask

    task sweep_test(input int draw, input logic chop4, input logic hold);
        logic [15:0] value, closure;
        logic finished;
        int states, sum_registers;
        string what;

        states = chop4 ? 4 : 2;
        state_sum.delete();
        state_force.delete();
        write_register(ADDR_CTRL, 16'({hold, 3'd0, 3'd0, chop4, 1'b1}));
        write_register(ADDR_CMD, 16'h2);
        wait_done($sformatf("draw %0d, six readings", draw), 1000 * states, finished);
        if (!finished)
            return;
        if (state_sum.size() != 6 * states) begin
            miss($sformatf("draw %0d: %0d chop states seen, %0d expected", draw, state_sum.size(), 6 * states));
            return;
        end

        sum_registers = 0;
        for (int unit = 0; unit < 6; unit++) begin
            write_register(ADDR_ERROR_SEL, 16'(unit));
            read_register(ADDR_ERROR, value);
            what = $sformatf("draw %0d, %0d chop states, unit %0d against %0d", draw, states, unit, (unit + 1) % 6);
            check_reading(what, value, expected_reading(unit * states, states, unit), unit, (unit + 1) % 6, hold);
            sum_registers += $signed(value);
        end

        read_register(ADDR_READING, value);
        if ($signed(value) != expected_reading(5 * states, states, 5))
            miss($sformatf("draw %0d: READING holds %0d, not the last unit's reading", draw, $signed(value)));

        read_register(ADDR_CLOSURE, closure);
        if ($signed(closure) != sum_registers)
            miss($sformatf("draw %0d: closure %0d against %0d summed", draw, $signed(closure), sum_registers));
        if (!hold)
            return;
        if ($abs($itor($signed(closure)) / COUNTS_PER_UNIT) > closure_worst)
            closure_worst = $abs($itor($signed(closure)) / COUNTS_PER_UNIT);
        if ($abs($itor($signed(closure)) / COUNTS_PER_UNIT) > CLOSURE_BOUND)
            miss($sformatf("draw %0d: closure is %.4f %% of a unit", draw, 100 * $itor($signed(closure)) / COUNTS_PER_UNIT));
    endtask

    // one reading as the production tester starts it
    task single_test(input int draw);
        logic [15:0] value, held;
        logic [15:0] previous_error [6];
        logic finished;
        int unit, ref_unit;

        unit = $unsigned($random(seed)) % 6;
        ref_unit = (unit + 1 + $unsigned($random(seed)) % 5) % 6;
        for (int k = 0; k < 6; k++) begin
            write_register(ADDR_ERROR_SEL, 16'(k));
            read_register(ADDR_ERROR, previous_error[k]);
        end

        state_sum.delete();
        state_force.delete();
        write_register(ADDR_CTRL, 16'({1'b1, 3'(ref_unit), 3'(unit), 1'b0, 1'b1}));
        write_register(ADDR_CMD, 16'h1);
        wait_done($sformatf("draw %0d, one reading", draw), 1000, finished);
        if (!finished)
            return;
        if (state_sum.size() != 2) begin
            miss($sformatf("draw %0d: %0d chop states in one reading", draw, state_sum.size()));
            return;
        end

        read_register(ADDR_READING, value);
        check_reading($sformatf("draw %0d, one reading of unit %0d against %0d", draw, unit, ref_unit),
                      value, expected_reading(0, 2, unit), unit, ref_unit, 1'b1);
        for (int k = 0; k < 6; k++) begin
            write_register(ADDR_ERROR_SEL, 16'(k));
            read_register(ADDR_ERROR, held);
            if (held !== (k == unit ? value : previous_error[k]))
                miss($sformatf("draw %0d: unit-error register %0d holds %0d after one reading of unit %0d",
                               draw, k, $signed(held), unit));
        end
    endtask

    // register bus
    logic signed [15:0] table_written [7];

    task bus_test();
        logic [15:0] value, control;

        for (int c = 0; c < 7; c++) begin
            read_register(ADDR_TABLE + 4'(c), value);
            if (value !== 16'((2 * c - 6) * 2048))
                miss($sformatf("table entry %0d resets to %0d", c, $signed(value)));
        end

        control = 16'({1'b1, 3'd4, 3'd1, 1'b1, 1'b0});
        write_register(ADDR_CTRL, control);
        read_register(ADDR_CTRL, value);
        if (value !== control)
            miss($sformatf("CTRL reads %h after %h was written", value, control));
        write_register(ADDR_ERROR_SEL, 16'h3);
        read_register(ADDR_ERROR_SEL, value);
        if (value !== 16'h3)
            miss($sformatf("ERROR_SEL reads %h after 3 was written", value));

        for (int c = 0; c < 7; c++) begin
            table_written[c] = 16'($random(seed));
            write_register(ADDR_TABLE + 4'(c), table_written[c]);
        end

        // writes to read-only and unused addresses must change nothing
        write_register(ADDR_STATUS, 16'hffff);
        write_register(ADDR_READING, 16'hffff);
        write_register(ADDR_CLOSURE, 16'hffff);
        write_register(4'h7, 16'hffff);
        write_register(4'hf, 16'hffff);

        for (int c = 0; c < 7; c++) begin
            read_register(ADDR_TABLE + 4'(c), value);
            if (value !== table_written[c])
                miss($sformatf("table entry %0d reads %h after %h was written", c, value, table_written[c]));
        end
        read_register(ADDR_CTRL, value);
        if (value !== control)
            miss($sformatf("CTRL reads %h after writes elsewhere", value));
        read_register(4'h7, value);
        if (value !== 16'h0)
            miss($sformatf("unused address 7 reads %h", value));
        read_register(4'hf, value);
        if (value !== 16'h0)
            miss($sformatf("unused address 15 reads %h", value));
        write_register(ADDR_CTRL, 16'h0);
    endtask

    // corrected codes against the written table, one clock after the codes are sampled
    logic checking_outputs = 0;
    logic [15:0] expected1, expected2;
    logic expected_valid = 0;
    int  level_count [7];
    int  output_checks = 0;

    always @(posedge clk) begin
        expected1 <= table_written[ones(q1)];
        expected2 <= table_written[ones(q2)];
        expected_valid <= checking_outputs;
        if (checking_outputs) begin
            level_count[ones(q1)]++;
            level_count[ones(q2)]++;
        end
    end

    always @(negedge clk) begin
        if (expected_valid) begin
            output_checks++;
            if (dout1 !== expected1 || dout2 !== expected2)
                miss($sformatf("at %0t ns dout1, dout2 = %h, %h where the table gives %h, %h",
                               $time, dout1, dout2, expected1, expected2));
        end
    end

    task output_test();
        foreach (level_count[c]) level_count[c] = 0;
        @(negedge clk);
        checking_outputs = 1;
        for (int step = 0; step < 40; step++) begin
            vin_fs = -0.95 + 1.9 * step / 39.0;
            repeat (10) @(negedge clk);
        end
        checking_outputs = 0;
        vin_fs = 0.0;
        repeat (2) @(negedge clk);
        foreach (level_count[c])
            if (level_count[c] == 0)
                miss($sformatf("code level %0d never occurred in the output test", c));
    endtask

    initial begin
        logic chop4;

        reset_test();
        bus_test();
        output_test();

        for (int draw = 0; draw < DRAWS; draw++) begin
            // 0.1 % sigma per unit; offset up to 1 % FS
            foreach (error[k]) begin
                error[k] = $dist_normal(seed, 0, 1000) / 1.0e6;
                model.unit_error[k] = error[k];
            end
            model.offset_fs = $dist_uniform(seed, -1000, 1000) / 1.0e5;

            chop4 = draw % 5 == 4;
            sweep_test(draw, chop4, 1'b1);
            single_test(draw);
        end

        // record of the same readings without HOLD
        for (int draw = DRAWS; draw < DRAWS + UNHELD_DRAWS; draw++) begin
            foreach (error[k]) begin
                error[k] = $dist_normal(seed, 0, 1000) / 1.0e6;
                model.unit_error[k] = error[k];
            end
            model.offset_fs = $dist_uniform(seed, -1000, 1000) / 1.0e5;
            sweep_test(draw, 1'b0, 1'b0);
        end

        $display("readings = %0d", readings);
        $display("output_checks = %0d", output_checks);
        $display("reading_rms_pct_unit = %.4f", 100 * $sqrt(squares / readings));
        $display("reading_worst_pct_unit = %.4f", 100 * worst);
        $display("closure_worst_pct_unit = %.4f", 100 * closure_worst);
        $display("unheld_worst_pct_unit = %.4f", 100 * unheld_worst);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
