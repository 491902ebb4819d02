`timescale 1ns / 1ps
// The model around dsadc_ctrl, with the block figures as plusargs (benches/model.tcl)

module model_tb;

    import dsadc_regs::*;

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

    // The six-unit sweep with HOLD set: unit k against unit k+1, unit 5 against unit 0, each
    // reading into its unit-error register. The six readings close around the ring, so their
    // sum, the closure register, is the readings' own error; a sixth of it is taken from each
    // before they are chained into unit errors (the least-squares fit of the ring).
    real reading [6];
    real error [6];
    real closure;
    int  level [7];

    task automatic calibrate();
        logic [15:0] status, value;
        real mean, sum;
        write_register(ADDR_CTRL, 16'h0101);
        write_register(ADDR_CMD, 16'd2);
        do read_register(ADDR_STATUS, status); while (!status[1]);
        for (int k = 0; k < 6; k++) begin
            write_register(ADDR_ERROR_SEL, 16'(k));
            read_register(ADDR_ERROR, value);
            reading[k] = $itor($signed(value)) / READING_SCALE;
        end
        read_register(ADDR_CLOSURE, value);
        closure = $itor($signed(value)) / READING_SCALE;
        write_register(ADDR_CTRL, 16'd0);
        $display("closure_pct = %.6f", 100.0 * closure);

        // each reading is unit k minus unit k+1
        error[0] = 0.0;
        for (int k = 0; k < 5; k++)
            error[k + 1] = error[k] - (reading[k] - closure / 6.0);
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
            model.x1_peak = 0.0;
            model.v_peak = 0.0;
            convert("noisy.txt", 1024, int'(plusarg("samples", 65536.0)), int'(plusarg("bin", 541.0)));
            $display("x1_peak_fs = %.6f", model.x1_peak);
            $display("v_peak_fs = %.6f", model.v_peak);
            model.noise_on = 0;
            convert("quiet.txt", 1024, int'(plusarg("quiet_samples", 16384.0)), int'(plusarg("quiet_bin", 135.0)));
        end
        $finish;
    end

endmodule
