`timescale 1ns / 1ps
// dsadc_ctrl against the register map it replaced, through the transistor bench's tester

module tb_lockstep;

    localparam int CLOCKS = 400;
    localparam int RUNS = 6;

    logic       clk = 0;
    logic       rst_n = 0;
    logic [5:0] q1 = '0;
    logic [5:0] q2 = '0;
    logic [30:0] dout_new [2];
    logic [30:0] dout_old [2];

    always #25 clk = ~clk;

    // Tester pairs: unit 2 against 3, and the wrap from unit 5 to 0. HOLD stays clear,
    // because the old register map has no HOLD bit and would ignore it.
    testmode_tester     #(.UNIT(2), .REF(3), .HOLD(1'b0)) tester_new (.din({clk, rst_n, q1, q2}), .dout(dout_new[0]));
    testmode_tester_old #(.UNIT(2), .REF(3), .HOLD(1'b0)) tester_old (.din({clk, rst_n, q1, q2}), .dout(dout_old[0]));
    testmode_tester     #(.UNIT(5), .REF(0), .HOLD(1'b0)) wrap_new   (.din({clk, rst_n, q1, q2}), .dout(dout_new[1]));
    testmode_tester_old #(.UNIT(5), .REF(0), .HOLD(1'b0)) wrap_old   (.din({clk, rst_n, q1, q2}), .dout(dout_old[1]));

    int mismatches = 0;
    int checks = 0;
    int seed = 11;

    task automatic compare(input string edge_name);
        logic [63:0] outputs_new [2];
        logic [63:0] outputs_old [2];
        outputs_new[0] = {tester_new.ctrl.dout1, tester_new.ctrl.dout2, tester_new.ctrl.bus_rdata};
        outputs_old[0] = {tester_old.ctrl.dout1, tester_old.ctrl.dout2, tester_old.ctrl.bus_rdata};
        outputs_new[1] = {wrap_new.ctrl.dout1, wrap_new.ctrl.dout2, wrap_new.ctrl.bus_rdata};
        outputs_old[1] = {wrap_old.ctrl.dout1, wrap_old.ctrl.dout2, wrap_old.ctrl.bus_rdata};
        for (int pair = 0; pair < 2; pair++) begin
            checks++;
            if (dout_new[pair] !== dout_old[pair] || outputs_new[pair] !== outputs_old[pair]) begin
                mismatches++;
                if (mismatches <= 10)
                    $display("mismatch at %0t ns after %s, pair %0d: dout %h against %h, codes and bus %h against %h",
                             $time, edge_name, pair, dout_new[pair], dout_old[pair],
                             outputs_new[pair], outputs_old[pair]);
            end
        end
    endtask

    // codes change after the falling edge, as the retiming latches deliver them
    always @(negedge clk) begin
        #2;
        q1 = $random(seed);
        q2 = $random(seed);
    end

    always @(posedge clk) begin
        #1 compare("rising edge");
        #23 compare("the setup window");
    end

    always @(negedge clk) begin
        #1 compare("falling edge");
    end

    initial begin
        for (int run = 0; run < RUNS; run++) begin
            rst_n = 0;
            #120 rst_n = 1;
            repeat (CLOCKS) @(posedge clk);
            if (dout_new[0][16] !== 1'b1 || dout_new[1][16] !== 1'b1) begin
                $display("run %0d: the tester saw no finished reading", run);
                mismatches++;
            end
            #7;
        end
        $display("checks = %0d", checks);
        $display("mismatches = %0d", mismatches);
        if (mismatches != 0)
            $fatal(1, "new and old dsadc_ctrl differ");
        $finish;
    end

endmodule
