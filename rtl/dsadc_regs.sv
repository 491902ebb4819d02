// Register addresses of dsadc_ctrl, shared by the logic and every testbench

package dsadc_regs;

    localparam logic [3:0] ADDR_CTRL      = 4'h0;
    localparam logic [3:0] ADDR_CMD       = 4'h1;
    localparam logic [3:0] ADDR_STATUS    = 4'h2;
    localparam logic [3:0] ADDR_READING   = 4'h3;
    localparam logic [3:0] ADDR_ERROR_SEL = 4'h4;
    localparam logic [3:0] ADDR_ERROR     = 4'h5;
    localparam logic [3:0] ADDR_CLOSURE   = 4'h6;
    localparam logic [3:0] ADDR_TABLE     = 4'h8;

endpackage
