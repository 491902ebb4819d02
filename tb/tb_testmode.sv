`timescale 1ns / 1ps
// Test-mode readings of the control logic around the real-number model,
// over random unit errors and input offsets (one reading of unit 2 against 3 each)

module tb_testmode;

    import dsadc_regs::*;

    localparam int DRAWS = 200;

    logic        clk = 0;
    logic        rst_n = 0;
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

    dsadc_model model (.*);
    dsadc_ctrl ctrl (.*);

    task automatic write_register(input logic [3:0] addr, input logic [15:0] data);
        @(negedge clk);
        bus_sel = 1; bus_we = 1; bus_addr = addr; bus_wdata = data;
        @(negedge clk);
        bus_sel = 0; bus_we = 0;
    endtask

    task automatic read_register(input logic [3:0] addr, output logic [15:0] data);
        @(negedge clk);
        bus_sel = 1; bus_addr = addr;
        #1 data = bus_rdata;
        @(negedge clk);
        bus_sel = 0;
    endtask

    real error [6];
    real reading, miss, squares = 0.0, worst = 0.0;
    logic [15:0] status, value;
    int seed = 5;

    initial begin
        #120 rst_n = 1;
        for (int draw = 0; draw < DRAWS; draw++) begin
            // 0.1 % sigma per unit; offset up to 1 % FS
            foreach (error[k]) begin
                error[k] = $dist_normal(seed, 0, 1000) / 1.0e6;
                model.unit_error[k] = error[k];
            end
            model.offset_fs = $dist_uniform(seed, -1000, 1000) / 1.0e5;

            write_register(ADDR_CTRL, 16'({3'd3, 3'd2, 1'b0, 1'b1}));
            write_register(ADDR_CMD, 16'd1);
            do read_register(ADDR_STATUS, status); while (!status[1]);
            read_register(ADDR_READING, value);

            reading = $itor($signed(value)) / 4656.0;
            miss = reading - (error[2] - error[3]);
            squares += miss ** 2;
            if ($abs(miss) > worst) worst = $abs(miss);
        end
        $display("reading_rms_pct_unit = %.4f", 100 * $sqrt(squares / DRAWS));
        $display("reading_worst_pct_unit = %.4f", 100 * worst);
        $finish;
    end

endmodule
