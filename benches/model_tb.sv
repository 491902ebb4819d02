`timescale 1ns / 1ps
// The model around dsadc_ctrl, with the block figures as plusargs (benches/model.tcl)

module model_tb;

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

    localparam logic [3:0] ADDR_CTRL    = 4'h0;
    localparam logic [3:0] ADDR_CMD     = 4'h1;
    localparam logic [3:0] ADDR_STATUS  = 4'h2;
    localparam logic [3:0] ADDR_READING = 4'h3;
    localparam logic [3:0] ADDR_TABLE   = 4'h8;

    // incremental reading: 96 * 97 / 2 weights per unit of charge difference
    localparam real READING_SCALE = 4656.0;
    localparam real TABLE_UNIT = 2048.0;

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

    function automatic real plusarg(input string name, input real fallback);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            value = fallback;
        return value;
    endfunction

    // parameters from the block runs
    task automatic load_parameters();
        for (int k = 0; k < 6; k++) begin
            model.unit_error[k] = plusarg($sformatf("unit_error%0d", k), 0.0);
            model.threshold[k] = plusarg($sformatf("threshold%0d", k), model.threshold[k]);
        end
        for (int k = 0; k < 4; k++) begin
            model.ota1_error[k] = plusarg($sformatf("ota1_error%0d", k), 0.0);
            model.ota2_error[k] = plusarg($sformatf("ota2_error%0d", k), 0.0);
        end
        model.input_error = plusarg("input_error", 0.0);
        model.offset_fs = plusarg("offset_fs", 0.0);
        model.settle_residue = plusarg("settle_residue", 0.0);
        model.noise_fs = plusarg("noise_fs", 0.0);
        model.noise_seed = int'(plusarg("seed", 1.0));
    endtask

    // Five readings tie every unit to unit 2 or 3. A neighbour pair that takes unit 0, 1,
    // 4 or 5 out of the loop leaves the free thresholds lopsided, and the ideal loop then
    // misreads it by 0.5 to 2 % of a unit (design note on the model bench).
    localparam int PAIRS = 5;
    localparam logic [14:0] UNIT = {3'd2, 3'd2, 3'd1, 3'd0, 3'd2};
    localparam logic [14:0] REF  = {3'd5, 3'd4, 3'd3, 3'd3, 3'd3};

    real reading [PAIRS];
    real error [6];
    int  level [7];

    task automatic calibrate();
        logic [15:0] status, value;
        real mean, sum;
        for (int p = 0; p < PAIRS; p++) begin
            write_register(ADDR_CTRL, 16'({REF[3 * p +: 3], UNIT[3 * p +: 3], 1'b0, 1'b1}));
            write_register(ADDR_CMD, 16'd1);
            do read_register(ADDR_STATUS, status); while (!status[1]);
            read_register(ADDR_READING, value);
            reading[p] = $itor($signed(value)) / READING_SCALE;
        end
        write_register(ADDR_CTRL, 16'd0);

        // each reading is unit minus reference, starting from unit 2
        error[2] = 0.0;
        error[3] = -reading[0];
        error[0] = error[3] + reading[1];
        error[1] = error[3] + reading[2];
        error[4] = -reading[3];
        error[5] = -reading[4];
        mean = 0.0;
        foreach (error[k]) mean += error[k] / 6.0;
        foreach (error[k]) error[k] -= mean;

        // code c switches units 0 .. c-1 up and the rest down
        for (int c = 0; c < 7; c++) begin
            sum = 0.0;
            for (int k = 0; k < 6; k++)
                sum += (k < c ? 1.0 : -1.0) * (1.0 + error[k]);
            level[c] = $rtoi(sum * TABLE_UNIT + (sum < 0 ? -0.5 : 0.5));
            write_register(ADDR_TABLE + 4'(c), 16'(level[c]));
        end

        mean = 0.0;
        foreach (error[k]) mean += model.unit_error[k] / 6.0;
        for (int k = 0; k < 6; k++)
            $display("unit %0d error: read %.5f, model %.5f", k, error[k], model.unit_error[k] - mean);
    endtask

    // The tone runs on from the first half-period; both codes of a clock period are
    // registered on its rising edge, phase 2's half-period first.
    int half = 0;
    int samples, bin;
    real amplitude = 0.0;
    bit tone_on = 0;

    always @(clk) begin
        #1 if (tone_on) vin_fs = amplitude * $sin(2.0 * 3.14159265358979 * bin * half / samples);
        half++;
    end

    task automatic convert(input string path, input int settle, input int count, input int tone_bin);
        int file;
        samples = count;
        bin = tone_bin;
        file = $fopen(path, "w");
        repeat (settle / 2) @(posedge clk);
        repeat (samples / 2) begin
            @(posedge clk);
            #2;
            $fdisplay(file, "%.6f", $itor($signed(dout2)) / (6.0 * TABLE_UNIT));
            $fdisplay(file, "%.6f", $itor($signed(dout1)) / (6.0 * TABLE_UNIT));
        end
        $fclose(file);
    endtask

    string mode, path;
    int halves, file;

    initial begin
        load_parameters();
        samples = 65536;
        bin = 0;
        if (!$value$plusargs("mode=%s", mode)) mode = "tone";
        #120 rst_n = 1;

        // raw codes of a DC input, noise-free like the transistor runs
        if (mode == "dc") begin
            vin_fs = plusarg("vin", 0.0);
            halves = int'(plusarg("halves", 97.0));
            if (!$value$plusargs("codes=%s", path)) path = "codes.txt";
            file = $fopen(path, "w");
            @(posedge clk);
            for (int n = 0; n < halves; n += 2) begin
                @(posedge clk);
                #2;
                $fdisplay(file, "%b", q2);
                $fdisplay(file, "%b", q1);
            end
            $fclose(file);
        // test mode and table, then the tone with and without thermal noise
        end else begin
            model.noise_on = 1;
            calibrate();
            amplitude = plusarg("amplitude", 0.7079);
            tone_on = 1;
            convert("noisy.txt", 1024, int'(plusarg("samples", 65536.0)), int'(plusarg("bin", 541.0)));
            model.noise_on = 0;
            convert("quiet.txt", 1024, int'(plusarg("quiet_samples", 16384.0)), int'(plusarg("quiet_bin", 135.0)));
        end
        $finish;
    end

endmodule
