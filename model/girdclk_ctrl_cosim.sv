// girdclk_ctrl for d_cosim

// vlnggen orders the ports of the top module its own way, so the logic's pins travel as one input
// and one output vector. girdclk/ctrl_vectors.py holds their bit map. A non-zero host case hands
// the register port to a small host that runs on reg_clk, writes its case's registers every fourth
// cycle and reads STATUS every 16 cycles.
module girdclk_ctrl_cosim #(
    parameter int WINDOW_CYCLES = 78,
    parameter int SETTLE_CYCLES = 4,
    parameter int PRESET_CYCLES = 78,
    parameter int TRACK_SETTLE_CYCLES = 48,
    parameter int CLOSE_CYCLES = 4,
    parameter int STARTUP_CYCLES = 2,
    parameter int LONG_STANDBY_CYCLES = 156,
    parameter int AC_ZERO_CYCLES = 12,
    parameter int WAKE_ZERO_CYCLES = 40,
    parameter int RELOCK_FLAGS = 512,
    parameter int TRACK_INTERVAL = 1024,
    parameter int LOCK_COUNT_LOG2 = 8,
    parameter int LOSS_COUNT_LOG2 = 4
) (
    input  logic [24:0] inputs,
    output logic [31:0] outputs
);

    localparam logic [2:0] HOST_PINS = 3'd0;
    localparam logic [2:0] HOST_PUMP_OFF = 3'd2;
    localparam logic [2:0] HOST_BAND_SET = 3'd3;
    localparam logic [2:0] HOST_RECALIBRATE = 3'd4;

    localparam logic [2:0] ADDR_CTRL = 3'd0;
    localparam logic [2:0] ADDR_BAND_SET = 3'd1;
    localparam logic [2:0] ADDR_STATUS = 3'd2;

    // unpack the inputs
    logic ref16, rst_n, standby, reg_clk, pin_en, pin_we, below, above, ref_present, flag_up, flag_dn;
    logic [2:0] pin_addr, host_case;
    logic [7:0] pin_wdata;

    assign {host_case, flag_dn, flag_up, ref_present, above, below, pin_wdata, pin_addr, pin_we, pin_en,
            reg_clk, standby, rst_n, ref16} = inputs;

    // host
    logic [3:0] slot;
    logic [1:0] step;
    logic host_en, host_we;
    logic [2:0] host_addr;
    logic [7:0] host_wdata;
    logic [7:0] reg_rdata;
    logic calibrated, locked, warm;

    assign calibrated = reg_rdata[1] && !reg_rdata[7];
    assign locked = reg_rdata[0] && !reg_rdata[7];

    always_ff @(posedge reg_clk or negedge rst_n)
        if (!rst_n) begin
            slot <= '0;
            step <= '0;
            warm <= 1'b0;
            host_en <= 1'b0;
            host_we <= 1'b0;
            host_addr <= ADDR_STATUS;
            host_wdata <= '0;
        end else begin
            slot <= slot + 4'd1;
            host_en <= slot == 4'd0;
            host_we <= 1'b0;
            host_addr <= ADDR_STATUS;
            host_wdata <= '0;

            // Write the case's registers every fourth cycle once the logic's own reset
            // synchroniser has let go, then read STATUS.
            if (slot == 4'd3) warm <= 1'b1;
            if (warm && slot[1:0] == 2'd0)
                case (host_case)
                    HOST_PUMP_OFF:
                        if (step == 2'd0) begin
                            host_en <= 1'b1;
                            host_we <= 1'b1;
                            host_addr <= ADDR_CTRL;
                            host_wdata <= 8'b0000_1100;
                            step <= 2'd1;
                        end
                    HOST_BAND_SET:
                        if (step == 2'd0) begin
                            host_en <= 1'b1;
                            host_we <= 1'b1;
                            host_addr <= ADDR_BAND_SET;
                            host_wdata <= 8'd15;
                            step <= 2'd1;
                        end else if (step == 2'd1) begin
                            host_en <= 1'b1;
                            host_we <= 1'b1;
                            host_addr <= ADDR_CTRL;
                            host_wdata <= 8'b0000_1010;
                            step <= 2'd2;
                        end else if (step == 2'd2 && calibrated) begin
                            host_en <= 1'b1;
                            host_we <= 1'b1;
                            host_addr <= ADDR_BAND_SET;
                            host_wdata <= 8'd16;
                            step <= 2'd3;
                        end
                    HOST_RECALIBRATE:
                        if (step == 2'd0 && locked) begin
                            host_en <= 1'b1;
                            host_we <= 1'b1;
                            host_addr <= ADDR_CTRL;
                            host_wdata <= 8'b0000_1001;
                            step <= 2'd1;
                        end
                    default: ;
                endcase
        end

    // pick the register port's driver
    logic reg_en, reg_we;
    logic [2:0] reg_addr;
    logic [7:0] reg_wdata;

    assign reg_en = host_case == HOST_PINS ? pin_en : host_en;
    assign reg_we = host_case == HOST_PINS ? pin_we : host_we;
    assign reg_addr = host_case == HOST_PINS ? pin_addr : host_addr;
    assign reg_wdata = host_case == HOST_PINS ? pin_wdata : host_wdata;

    // logic
    logic lock, preset_sel, osc_on, clock_on, run, freeze, ac_zero, loop_on, preset_on, helper_on, driver_on;
    logic flag_clear;
    logic [4:0] band;
    logic [6:0] track;

    girdclk_ctrl #(
        .WINDOW_CYCLES(WINDOW_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .PRESET_CYCLES(PRESET_CYCLES),
        .TRACK_SETTLE_CYCLES(TRACK_SETTLE_CYCLES),
        .CLOSE_CYCLES(CLOSE_CYCLES),
        .STARTUP_CYCLES(STARTUP_CYCLES),
        .LONG_STANDBY_CYCLES(LONG_STANDBY_CYCLES),
        .AC_ZERO_CYCLES(AC_ZERO_CYCLES),
        .WAKE_ZERO_CYCLES(WAKE_ZERO_CYCLES),
        .RELOCK_FLAGS(RELOCK_FLAGS),
        .TRACK_INTERVAL(TRACK_INTERVAL),
        .LOCK_COUNT_LOG2(LOCK_COUNT_LOG2),
        .LOSS_COUNT_LOG2(LOSS_COUNT_LOG2)
    ) ctrl (.*);

    // pack the outputs
    assign outputs = {flag_clear, driver_on, helper_on, preset_on, loop_on, ac_zero, freeze, run, clock_on,
                      osc_on, preset_sel, track, band, lock, reg_rdata};

endmodule
