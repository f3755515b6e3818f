// girdclk_ctrl sequencer testbench

`timescale 1ns / 1ps

// The loop around the logic is a phase and frequency sketch: the preset and the loop set vctrl at
// once, and the helper flags the phase error against a 50 ps dead zone on every ref/4 edge. vtrack
// starts at 0 V and follows the tracking code through its 16 us filter, or through the preset's
// 100 ns buffer while preset_on is high.
module girdclk_ctrl_sequence_tb;

    // oscillator and helper
    localparam real BAND_ZERO_HZ = 9.2e9;
    localparam real BAND_STEP_HZ = 52e6;
    localparam real KVCO_HZ_PER_V = 280e6;
    localparam real TRACK_HZ_PER_CODE = 2.4e6;
    localparam real DRIFT_HZ_PER_C = -0.48e6;
    localparam real VCTRL_MID = 0.625;
    localparam real VCTRL_SEARCH = 0.535;
    localparam real VCTRL_LOW = 0.3;
    localparam real VCTRL_HIGH = 0.95;
    localparam real WINDOW_LOW = 0.58;
    localparam real WINDOW_HIGH = 0.67;
    localparam real DEAD_ZONE_PS = 50.0;
    localparam real SETTLE_NS = 200.0;
    localparam real VTRACK_FILTER_NS = 16000.0;
    localparam real VTRACK_BUFFER_NS = 100.0;
    localparam real VTRACK_POWER_UP = -32.0;
    localparam real TRACK_SETTLE_NS = 48 * 12.8;
    localparam real REF4_NS = 3.2;

    logic ref4 = 1'b0;
    logic ref16 = 1'b0;
    `include "girdclk_ctrl_ports.svh"

    // case knobs
    string case_name;
    real target_hz = 10.0e9;
    real restart_ps = 0.0;
    real temperature = 0.0;
    bit helper_dead = 1'b0;
    bit false_zero = 1'b0;
    bit reference_on = 1'b1;
    int checks = 0;
    int failures = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s at %0t ns: %s", case_name, $time / 1000, what);
        end
    endtask

    // reference dividers: ref/16 is ref/4 divided by 4 and shares its edges
    logic [1:0] ref_count = 2'd0;

    always #(REF4_NS / 2) if (reference_on) ref4 = ~ref4;

    always @(posedge ref4) begin
        ref_count <= ref_count + 2'd1;
        if (ref_count == 2'd1) ref16 <= 1'b1;
        if (ref_count == 2'd3) ref16 <= 1'b0;
    end

    always #7.7 reg_clk = ~reg_clk;

    // reference detector, clockless
    always @(reference_on) ref_present <= #250 reference_on;

    // oscillator frequency and vctrl
    real vctrl = VCTRL_MID;
    real vctrl_wanted = VCTRL_MID;
    real phase_ps = 0.0;
    real zero_ps = 0.0;
    real vtrack = VTRACK_POWER_UP;

    function automatic real frequency(input real control);
        return BAND_ZERO_HZ + BAND_STEP_HZ * band + KVCO_HZ_PER_V * (control - VCTRL_MID)
            + TRACK_HZ_PER_CODE * (vtrack - 64.0) + DRIFT_HZ_PER_C * temperature;
    endfunction

    always @(posedge run) begin
        phase_ps = restart_ps;
        zero_ps = 0.0;
    end

    // With false_zero the closing restart lands a reference cycle late, and the loop holds it there.
    // The step waits 1 ps for the restart above.
    always @(posedge loop_on) if (false_zero && preset_on) #0.001 begin
        zero_ps = 800.0;
        phase_ps = phase_ps + zero_ps;
    end

    always @(posedge ref4) begin
        vtrack = vtrack + (track - vtrack) * REF4_NS / (preset_on ? VTRACK_BUFFER_NS : VTRACK_FILTER_NS);
        vctrl_wanted = VCTRL_MID + (target_hz - frequency(VCTRL_MID)) / KVCO_HZ_PER_V;
        if (preset_on) vctrl = preset_sel ? VCTRL_SEARCH : VCTRL_MID;
        else if (loop_on) begin
            vctrl = vctrl + (vctrl_wanted - vctrl) * REF4_NS / SETTLE_NS;
            if (vctrl < VCTRL_LOW) vctrl = VCTRL_LOW;
            if (vctrl > VCTRL_HIGH) vctrl = VCTRL_HIGH;
        end
        if (!osc_on) phase_ps = 0.0;
        else if (run) begin
            phase_ps = phase_ps - (frequency(vctrl) - target_hz) / target_hz * REF4_NS * 1e3;
            // the loop pulls the phase in once vctrl has caught up
            if (loop_on && !preset_on && vctrl > VCTRL_LOW && vctrl < VCTRL_HIGH)
                phase_ps = zero_ps + (phase_ps - zero_ps) * 0.98;
        end
        below <= vctrl < WINDOW_LOW;
        above <= vctrl > WINDOW_HIGH;
    end

    // helper flags, set 0.3 ns after a ref/4 edge and cleared by flag_clear
    always @(posedge ref4) #0.3 if (run && !helper_dead && !flag_clear) begin
        if (phase_ps > DEAD_ZONE_PS) flag_up = 1'b1;
        if (phase_ps < -DEAD_ZONE_PS) flag_dn = 1'b1;
    end

    always @(posedge flag_clear) begin
        flag_up = 1'b0;
        flag_dn = 1'b0;
    end

    // register port
    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        @(negedge reg_clk);
        reg_en = 1'b1;
        reg_we = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(negedge reg_clk);
        reg_en = 1'b0;
        reg_we = 1'b0;
    endtask

    task automatic read_register(input logic [2:0] address, output logic [7:0] data);
        @(negedge reg_clk);
        reg_en = 1'b1;
        reg_addr = address;
        @(negedge reg_clk);
        reg_en = 1'b0;
        data = reg_rdata;
    endtask

    localparam logic [2:0] CTRL = 3'd0, BAND_SET = 3'd1, STATUS = 3'd2;
    localparam int LOCK = 0, DONE = 1, FAILED = 2, LOST = 3, REFERENCE_LOST = 4, BUSY = 7;

    function automatic int best_band(input real wanted_hz);
        real error, best;
        best_band = 0;
        best = 1e30;
        for (int code = 0; code < 32; code++) begin
            error = BAND_ZERO_HZ + BAND_STEP_HZ * code - wanted_hz;
            if (error < 0) error = -error;
            if (error < best) begin
                best = error;
                best_band = code;
            end
        end
    endfunction

    // wait for the sequencer to close the loop, up to a limit
    task automatic wait_closed(input real limit_us);
        logic [7:0] status;
        real start;
        start = $realtime;
        status = 8'h80;
        while (status[BUSY] && $realtime - start < limit_us * 1000.0) begin
            #500;
            read_register(STATUS, status);
        end
        check(!status[BUSY], "the sequencer closes the loop");
    endtask

    task automatic expect_status(input int bit_index, input bit value, input string what);
        logic [7:0] status;
        read_register(STATUS, status);
        check(status[bit_index] === value, $sformatf("%s (STATUS %b)", what, status));
    endtask

    task automatic power_up;
        #100 rst_n = 1'b1;
        #100;
    endtask

    // calibrate from cold and check the band, the residual, lock and status
    task automatic cold_start(input string what);
        int wanted;
        power_up();
        wait_closed(40.0);
        wanted = best_band(target_hz);
        check(band == wanted || band == wanted - 1 || band == wanted + 1, $sformatf("%s: band %0d next to %0d", what, band, wanted));
        check(vctrl_wanted > WINDOW_LOW - 0.02 && vctrl_wanted < WINDOW_HIGH + 0.02,
              $sformatf("%s: vctrl %.3f V near mid-range after calibration", what, vctrl_wanted));
        #5000;
        check(lock === 1'b1, $sformatf("%s: lock", what));
        expect_status(LOCK, 1'b1, {what, ": STATUS lock"});
        expect_status(FAILED, 1'b0, {what, ": STATUS calibration not failed"});
        expect_status(DONE, 1'b1, {what, ": STATUS calibration done"});
    endtask

    // the tracking code within one of the code that puts the target at mid-range
    task automatic check_track(input string what);
        real ideal;
        ideal = 64.0 + (target_hz - (BAND_ZERO_HZ + BAND_STEP_HZ * band)) / TRACK_HZ_PER_CODE;
        check(track >= ideal - 1.0 && track <= ideal + 1.0,
              $sformatf("%s: tracking code %0d against %.1f", what, track, ideal));
    endtask

    // sequence checks
    real closed_run, closed_loop_on, closed_preset_off;
    real freeze_high, pumps_low, run_low, osc_low, osc_high, run_high, pumps_high, freeze_low, ac_zero_low, ac_zero_high;
    bit c1_preset_in_standby = 1'b0;
    bit ac_zero_in_wake = 1'b0;
    int relock_restarts = 0;
    real relock_run = 0.0;
    int band_changes = 0;
    bit band_mixed = 1'b0;

    always @(posedge run) if (preset_on && !preset_sel) closed_run = $realtime;

    // every tracking window and the close must wait for vtrack after a new code
    real track_changed = -1.0e9;
    real shortest_settle = 1.0e9;

    always @(track) if (preset_on && !preset_sel) track_changed = $realtime;
    always @(posedge run) if (preset_on && !preset_sel && $realtime - track_changed < shortest_settle)
        shortest_settle = $realtime - track_changed;
    always @(posedge loop_on) if (preset_on) closed_loop_on = $realtime;
    always @(negedge preset_on) closed_preset_off = $realtime;
    always @(posedge freeze) freeze_high = $realtime;
    always @(negedge loop_on) if (freeze) pumps_low = $realtime;
    always @(negedge run) if (freeze) run_low = $realtime;
    always @(negedge osc_on) osc_low = $realtime;
    always @(posedge osc_on) if (freeze) osc_high = $realtime;
    always @(posedge run) if (freeze) run_high = $realtime;
    always @(posedge loop_on) if (freeze) pumps_high = $realtime;
    always @(negedge freeze) freeze_low = $realtime;
    always @(posedge preset_on) if (freeze) c1_preset_in_standby = 1'b1;
    always @(posedge ac_zero) if (freeze) ac_zero_in_wake = 1'b1;
    always @(negedge ac_zero) ac_zero_low = $realtime;
    always @(posedge ac_zero) ac_zero_high = $realtime;
    always @(negedge run) if (osc_on === 1'b1 && preset_on === 1'b0 && freeze === 1'b0) begin
        relock_restarts++;
        relock_run = $realtime;
    end
    bit watch_band = 1'b0;

    always @(band) if (watch_band) begin
        band_changes++;
        if (band != 5'd15 && band != 5'd16) band_mixed = 1'b1;
    end

    task automatic standby_cycle(input real length_ns, input bit stop_reference);
        standby = 1'b1;
        #200;
        if (stop_reference) begin
            reference_on = 1'b0;
            #(length_ns);
            expect_status(LOCK, 1'b0, "STATUS lock low with the reference stopped in standby");
            expect_status(REFERENCE_LOST, 1'b1, "STATUS reference lost in standby");
            reference_on = 1'b1;
            #500;
        end else begin
            #(length_ns);
        end
        standby = 1'b0;
        #1000;
        check(freeze_high < pumps_low && pumps_low < run_low && run_low < osc_low, "standby enters as freeze, pumps, run, oscillator");
        check(pumps_low - freeze_high >= 12.7 && run_low - pumps_low >= 12.7 && osc_low - run_low >= 12.7,
              "standby steps one loop-clock cycle apart");
        check(osc_high < run_high && run_high < pumps_high && pumps_high < freeze_low, "wake as oscillator, run, pumps, freeze");
        check(run_high - osc_high >= 20.0, "oscillator start-up of at least 20 ns before run");
        check(!c1_preset_in_standby, "C1 never preset through standby and wake");
    endtask

    initial begin
        #1 rst_n = 1'b0;
        if (!$value$plusargs("case=%s", case_name)) case_name = "cold_start";
        void'($value$plusargs("target_hz=%f", target_hz));
        void'($value$plusargs("restart_ps=%f", restart_ps));

        if (case_name == "cold_start") begin
            cold_start("cold start");
            check(closed_loop_on == closed_run, "pump on at the closing restart");
            check(closed_preset_off > closed_run, "preset released after the closing restart");
            check(relock_restarts == 0, "no restart after the close");
        end else if (case_name == "recalibrate") begin
            cold_start("power-up calibration");
            check_track("power-up calibration");
            write_register(CTRL, 8'b0000_1001);
            #2000;
            wait_closed(40.0);
            check_track("recalibration");
            check(vctrl_wanted > WINDOW_LOW && vctrl_wanted < WINDOW_HIGH,
                  $sformatf("vctrl %.3f V inside the window after the recalibration", vctrl_wanted));
            #5000;
            check(lock === 1'b1, "lock after the recalibration");
            expect_status(DONE, 1'b1, "STATUS calibration done after the recalibration");
        end else if (case_name == "target_sweep") begin
            cold_start($sformatf("target %.4f GHz restart %.0f ps", target_hz / 1e9, restart_ps));
        end else if (case_name == "cal_fail_high") begin
            target_hz = BAND_ZERO_HZ + 33.5 * BAND_STEP_HZ;
            power_up();
            wait_closed(40.0);
            check(band == 5'd31, "search ends at code 31");
            expect_status(FAILED, 1'b1, "STATUS calibration failed above code 31");
        end else if (case_name == "cal_fail_dead") begin
            helper_dead = 1'b1;
            power_up();
            wait_closed(40.0);
            expect_status(FAILED, 1'b1, "STATUS calibration failed with no helper edges");
        end else if (case_name == "reference_locked") begin
            cold_start("before the reference stops");
            reference_on = 1'b0;
            #1000;
            check(lock === 1'b0, "lock pin low with the reference stopped");
            expect_status(LOCK, 1'b0, "STATUS lock low with the reference stopped");
            expect_status(REFERENCE_LOST, 1'b1, "STATUS reference lost");
            reference_on = 1'b1;
            #10000;
            expect_status(REFERENCE_LOST, 1'b0, "STATUS reference back");
            check(lock === 1'b1, "lock again after the reference returns");
        end else if (case_name == "reference_power_up") begin
            reference_on = 1'b0;
            #300;
            power_up();
            #1000;
            check(lock === 1'b0, "lock pin low without a reference");
            expect_status(LOCK, 1'b0, "STATUS lock low without a reference at power-up");
            expect_status(REFERENCE_LOST, 1'b1, "STATUS reference lost at power-up");
        end else if (case_name == "standby_short") begin
            cold_start("before standby");
            standby_cycle(1000.0, 1'b0);
            check(!ac_zero_in_wake && ac_zero === 1'b0, "no ac_zero after a short standby");
            #5000;
            check(lock === 1'b1, "lock after a short standby");
            check(relock_restarts == 0, "no restart after the close or the wake");
        end else if (case_name == "standby_long") begin
            cold_start("before standby");
            standby_cycle(3000.0, 1'b0);
            check(ac_zero_in_wake, "ac_zero held through the wake after a long standby");
            #2000;
            check(ac_zero === 1'b0, "ac_zero released after the wake");
            check(ac_zero_low - pumps_high >= 40 * 12.8, "ac_zero held 40 clear loop-clock cycles after the pumps return");
            check(relock_restarts == 0, "no restart after the close or the wake");
        end else if (case_name == "standby_reference") begin
            cold_start("before standby");
            standby_cycle(500.0, 1'b1);
            check(ac_zero_in_wake, "a standby that lost the reference counts as long");
        end else if (case_name == "pump_off") begin
            fork
                cold_start("helper pump off after lock");
                #300 write_register(CTRL, 8'b0000_1100);
            join
            check(helper_on === 1'b0, "helper pump off after lock");
            target_hz = target_hz + 40e6;
            #3000;
            expect_status(LOST, 1'b1, "STATUS loss of lock after a frequency step");
            #20000;
            check(lock === 1'b1, "lock again after the step");
            check(helper_on === 1'b0, "helper pump off again after the new lock");
        end else if (case_name == "false_zero") begin
            false_zero = 1'b1;
            power_up();
            wait_closed(40.0);
            #(closed_loop_on + 6000.0 - $realtime);
            check(lock === 1'b0 && relock_restarts == 0, "no lock and no restart 6 us after closing on a false zero");
            #6000;
            check(relock_restarts == 1, $sformatf("one restart after the close, not %0d", relock_restarts));
            check(relock_run - closed_loop_on >= 512 * 12.8,
                  $sformatf("restart %.0f ns after the close, after 512 flagged loop-clock cycles", relock_run - closed_loop_on));
            check(relock_run - closed_loop_on < 520 * 12.8, "restart within 520 loop-clock cycles of the close");
            check(lock === 1'b1, "lock after the restart");
            check(ac_zero_high > closed_loop_on && ac_zero_high <= relock_run && ac_zero_low - relock_run >= 40 * 12.8,
                  "ac_zero raised at the restart and held for 40 clear loop-clock cycles");
            check(ac_zero === 1'b0, "ac_zero released after the restart");
            expect_status(LOST, 1'b0, "STATUS no loss of lock");
        end else if (case_name == "band_set") begin
            target_hz = BAND_ZERO_HZ + 15 * BAND_STEP_HZ;
            power_up();
            write_register(BAND_SET, 8'd15);
            write_register(CTRL, 8'b0000_1010);
            wait_closed(40.0);
            check(band == 5'd15, "forced band 15");
            watch_band = 1'b1;
            for (int repeat_index = 0; repeat_index < 6; repeat_index++) begin
                #(1.3 * repeat_index);
                write_register(BAND_SET, repeat_index % 2 ? 8'd15 : 8'd16);
                #300;
            end
            check(band == 5'd15, "forced band back at 15");
            check(!band_mixed, "band output never a mix of 15 and 16");
            check(band_changes == 6, $sformatf("six band changes, not %0d", band_changes));
        end else if (case_name == "temperature_ramp") begin
            cold_start("before the ramp");
            for (int step_index = 0; step_index < 1000; step_index++) begin
                temperature = step_index * 0.1;
                #1000;
                if (step_index % 50 == 0) check(lock === 1'b1, $sformatf("lock at %.1f C", temperature));
            end
            check(vctrl > WINDOW_LOW - 0.02 && vctrl < WINDOW_HIGH + 0.02, $sformatf("vctrl %.3f V held near mid-range", vctrl));
            check(track > 7'd80, $sformatf("tracking code %0d carried the drift", track));
            expect_status(LOST, 1'b0, "no loss of lock through the ramp");

        end else begin
            check(1'b0, {"unknown case ", case_name});
        end

        if (shortest_settle < 1.0e9)
            check(shortest_settle >= TRACK_SETTLE_NS,
                  $sformatf("run rises %.1f ns after a tracking code, at least %.1f ns", shortest_settle, TRACK_SETTLE_NS));
        $display("case %s checks = %0d failures = %0d", case_name, checks, failures);
        $display("done");
        $finish;
    end

endmodule
