// girdclk_ctrl ports and instance, shared by the testbenches

logic reg_clk = 1'b0;
logic rst_n = 1'b1;
logic standby = 1'b0;
logic reg_en = 1'b0;
logic reg_we = 1'b0;
logic [2:0] reg_addr = 3'd0;
logic [7:0] reg_wdata = 8'd0;
logic below = 1'b0;
logic above = 1'b0;
logic ref_present = 1'b1;
logic flag_up = 1'b0;
logic flag_dn = 1'b0;

wire [7:0] reg_rdata;
wire lock;
wire [4:0] band;
wire [6:0] track;
wire preset_sel, osc_on, clock_on, run, freeze, ac_zero, loop_on, preset_on, helper_on, driver_on;
wire flag_clear;

girdclk_ctrl dut (.*);
