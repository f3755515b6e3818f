// girdclk control logic

module girdclk_ctrl #(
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
    input  logic       ref16,
    input  logic       rst_n,
    input  logic       standby,
    input  logic       reg_clk,
    input  logic       reg_en,
    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    input  logic       below,
    input  logic       above,
    input  logic       ref_present,
    input  logic       flag_up,
    input  logic       flag_dn,
    output logic       lock,
    output logic [4:0] band,
    output logic [6:0] track,
    output logic       preset_sel,
    output logic       osc_on,
    output logic       clock_on,
    output logic       run,
    output logic       freeze,
    output logic       ac_zero,
    output logic       loop_on,
    output logic       preset_on,
    output logic       helper_on,
    output logic       driver_on,
    output logic       flag_clear
);

    // register map
    localparam logic [2:0] ADDR_CTRL = 3'd0;
    localparam logic [2:0] ADDR_BAND_SET = 3'd1;
    localparam logic [2:0] ADDR_STATUS = 3'd2;
    localparam logic [2:0] ADDR_BAND = 3'd3;
    localparam logic [2:0] ADDR_LOCK_CFG = 3'd4;
    localparam logic [2:0] ADDR_TRACK = 3'd5;

    localparam logic [3:0] CTRL_RESET = 4'b1000;  // tracking enabled
    localparam logic [4:0] BAND_SET_RESET = 5'd16;
    localparam logic [7:0] LOCK_CFG_RESET = {4'(LOSS_COUNT_LOG2), 4'(LOCK_COUNT_LOG2)};

    function automatic int largest(input int a, input int b);
        return a > b ? a : b;
    endfunction

    localparam int TIMER_LIMIT = largest(largest(largest(SETTLE_CYCLES + WINDOW_CYCLES, PRESET_CYCLES),
        TRACK_SETTLE_CYCLES), largest(largest(LONG_STANDBY_CYCLES, AC_ZERO_CYCLES),
        largest(CLOSE_CYCLES, STARTUP_CYCLES)));
    localparam int TIMER_BITS = $clog2(TIMER_LIMIT + 1);
    localparam int TRACK_BITS = $clog2(TRACK_INTERVAL);
    localparam int ZERO_BITS = $clog2(WAKE_ZERO_CYCLES + 1);
    localparam int RELOCK_BITS = $clog2(RELOCK_FLAGS + 1);

    typedef enum logic [4:0] {
        S_RESET,
        S_PRESET,
        S_SEARCH_RESTART,
        S_WINDOW,
        S_DECIDE,
        S_TRACK_SETTLE,
        S_CLOSE_RESTART,
        S_CLOSE,
        S_CLOSED,
        S_RELOCK_PUMPS,
        S_RELOCK_RUN,
        S_FREEZE,
        S_PUMPS_OFF,
        S_RUN_OFF,
        S_STANDBY,
        S_WAKE_OSC,
        S_WAKE_RUN,
        S_WAKE_LOOP
    } state_t;

    // ---------------------------------------------------------------- loop clock domain

    // release reset on the loop clock
    logic [1:0] loop_reset_sync;
    logic loop_rst_n;

    always_ff @(posedge ref16 or negedge rst_n)
        if (!rst_n) loop_reset_sync <= 2'b00;
        else loop_reset_sync <= {loop_reset_sync[0], 1'b1};

    assign loop_rst_n = loop_reset_sync[1];

    // Clear on a lost reference without a clock, because the loop clock stops with it.
    // The return is synchronised like a reset release.
    logic present_clear_n;
    logic [1:0] present_loop_sync;
    logic present_loop;

    assign present_clear_n = rst_n & ref_present;

    always_ff @(posedge ref16 or negedge present_clear_n)
        if (!present_clear_n) present_loop_sync <= 2'b00;
        else present_loop_sync <= {present_loop_sync[0], 1'b1};

    assign present_loop = present_loop_sync[1];

    // synchronise the asynchronous inputs
    logic [1:0] standby_sync, below_sync, above_sync, up_sync, dn_sync;

    always_ff @(posedge ref16 or negedge loop_rst_n)
        if (!loop_rst_n) begin
            standby_sync <= '0;
            below_sync <= '0;
            above_sync <= '0;
            up_sync <= '0;
            dn_sync <= '0;
        end else begin
            standby_sync <= {standby_sync[0], standby};
            below_sync <= {below_sync[0], below};
            above_sync <= {above_sync[0], above};
            up_sync <= {up_sync[0], flag_up};
            dn_sync <= {dn_sync[0], flag_dn};
        end

    logic standby_request, vctrl_below, vctrl_above, flagged_up, flagged_dn, flagged;
    assign standby_request = standby_sync[1];
    assign vctrl_below = below_sync[1];
    assign vctrl_above = above_sync[1];
    assign flagged_up = up_sync[1];
    assign flagged_dn = dn_sync[1];
    assign flagged = flagged_up | flagged_dn;

    // Clear the helper's flags for the first half of every loop-clock cycle, just after they
    // were sampled. A toggle on each edge and its copy half a cycle later give the pulse.
    logic clear_rise, clear_fall;

    always_ff @(posedge ref16 or negedge loop_rst_n)
        if (!loop_rst_n) clear_rise <= 1'b0;
        else clear_rise <= ~clear_rise;

    always_ff @(negedge ref16 or negedge loop_rst_n)
        if (!loop_rst_n) clear_fall <= 1'b0;
        else clear_fall <= clear_rise;

    assign flag_clear = clear_rise ^ clear_fall;

    // receive register words
    logic [17:0] write_word;
    logic [2:0] write_sync;
    logic write_toggle;
    logic [2:0] ctrl_loop;
    logic [4:0] band_set_loop;
    logic [7:0] lock_cfg_loop;
    logic calibrate_command, clear_command;

    always_ff @(posedge ref16 or negedge loop_rst_n)
        if (!loop_rst_n) begin
            write_sync <= '0;
            ctrl_loop <= CTRL_RESET[3:1];
            band_set_loop <= BAND_SET_RESET;
            lock_cfg_loop <= LOCK_CFG_RESET;
            calibrate_command <= 1'b0;
            clear_command <= 1'b0;
        end else begin
            write_sync <= {write_sync[1:0], write_toggle};
            calibrate_command <= 1'b0;
            clear_command <= 1'b0;
            if (write_sync[2] != write_sync[1])
                {calibrate_command, clear_command, ctrl_loop, band_set_loop, lock_cfg_loop} <= write_word;
        end

    logic force_band, pump_off_after_lock, tracking_enable;
    assign force_band = ctrl_loop[0];
    assign pump_off_after_lock = ctrl_loop[1];
    assign tracking_enable = ctrl_loop[2];

    // sequencer
    state_t state;
    logic [TIMER_BITS-1:0] timer;
    logic [6:0] up_votes, dn_votes;
    logic [6:0] trial;
    logic search_track, checking_end;
    logic [4:0] band_code;
    logic [6:0] track_code;
    logic [15:0] run_length;
    logic [TRACK_BITS-1:0] track_timer;
    logic lock_state, calibration_done, calibration_failed, lock_lost, tracking_end;
    logic rezero, long_standby, calibrate_request;
    logic wake_zero;
    logic [ZERO_BITS-1:0] clear_cycles;

    logic [RELOCK_BITS-1:0] unlocked_flags;
    logic window_up, no_edges, lock_reached, loss_reached, relock_reached, calibrating;
    logic [6:0] code_kept;

    assign calibrating = state == S_PRESET || state == S_SEARCH_RESTART || state == S_WINDOW
        || state == S_DECIDE || state == S_TRACK_SETTLE || state == S_CLOSE_RESTART || state == S_CLOSE;
    assign window_up = up_votes >= dn_votes;
    assign no_edges = up_votes == 0 && dn_votes == 0;
    assign code_kept = (search_track ? track_code : {2'b00, band_code}) & ~(window_up ? 7'd0 : trial);
    assign lock_reached = run_length == (16'd1 << lock_cfg_loop[3:0]) - 16'd1;
    assign loss_reached = run_length == (16'd1 << lock_cfg_loop[7:4]) - 16'd1;
    assign relock_reached = unlocked_flags == RELOCK_BITS'(RELOCK_FLAGS - 1);

    task automatic go(input state_t target);
        state <= target;
        timer <= '0;
    endtask

    always_ff @(posedge ref16 or negedge loop_rst_n)
        if (!loop_rst_n) begin
            state <= S_RESET;
            timer <= '0;
            up_votes <= '0;
            dn_votes <= '0;
            trial <= '0;
            search_track <= 1'b0;
            checking_end <= 1'b0;
            band_code <= BAND_SET_RESET;
            track_code <= 7'd64;
            run_length <= '0;
            track_timer <= '0;
            lock_state <= 1'b0;
            calibration_done <= 1'b0;
            calibration_failed <= 1'b0;
            lock_lost <= 1'b0;
            tracking_end <= 1'b0;
            rezero <= 1'b1;
            long_standby <= 1'b0;
            calibrate_request <= 1'b0;
            wake_zero <= 1'b0;
            clear_cycles <= '0;
            unlocked_flags <= '0;
        end else begin
            if (timer != '1) timer <= timer + 1'b1;

            // count flagged cycles afresh after every close, restart, wake and lock
            if (state != S_CLOSED || lock_state) unlocked_flags <= '0;

            if (clear_command) lock_lost <= 1'b0;
            if (calibrate_command) calibrate_request <= 1'b1;

            case (state)
                // start a calibration once the reference is there
                S_RESET: begin
                    if (present_loop) begin
                        calibrate_request <= 1'b0;
                        search_track <= force_band;
                        checking_end <= 1'b0;
                        trial <= force_band ? 7'b1000000 : 7'b0010000;
                        band_code <= force_band ? band_set_loop : 5'b10000;
                        track_code <= 7'b1000000;
                        calibration_done <= 1'b0;
                        calibration_failed <= 1'b0;
                        rezero <= 1'b1;
                        wake_zero <= 1'b0;
                        go(S_PRESET);
                    end
                end

                // settle vctrl on the preset level
                S_PRESET:
                    if (timer == TIMER_BITS'(PRESET_CYCLES - 1)) go(S_SEARCH_RESTART);

                S_SEARCH_RESTART: begin
                    up_votes <= '0;
                    dn_votes <= '0;
                    go(S_WINDOW);
                end

                // count the cycles that flagged, after the synchronisers' delay
                S_WINDOW: begin
                    if (timer >= TIMER_BITS'(SETTLE_CYCLES)) begin
                        up_votes <= up_votes + 7'(flagged_up);
                        dn_votes <= dn_votes + 7'(flagged_dn);
                    end
                    if (timer == TIMER_BITS'(SETTLE_CYCLES + WINDOW_CYCLES - 1)) go(S_DECIDE);
                end

                // keep or drop the trial bit
                S_DECIDE: begin
                    if (checking_end) begin
                        if (no_edges || (band_code == 5'd0 && !window_up) || (band_code == 5'd31 && window_up))
                            calibration_failed <= 1'b1;
                        checking_end <= 1'b0;
                        search_track <= 1'b1;
                        trial <= 7'b1000000;
                        go(S_PRESET);
                    end else begin
                        if (!search_track && no_edges) calibration_failed <= 1'b1;
                        if (search_track) track_code <= code_kept | (trial >> 1);
                        else band_code <= code_kept[4:0] | trial[5:1];
                        trial <= trial >> 1;
                        if (search_track) go(S_TRACK_SETTLE);
                        else go(S_SEARCH_RESTART);
                        if (trial == 7'd1 && !search_track) begin
                            if (code_kept[4:0] == 5'd0 || code_kept[4:0] == 5'd31) begin
                                checking_end <= 1'b1;
                            end else begin
                                search_track <= 1'b1;
                                trial <= 7'b1000000;
                                go(S_PRESET);
                            end
                        end
                    end
                end

                // Hold the counter with the preset on while vtrack settles on the new code, because
                // the next window, or the loop once closed, must not read the code before it.
                S_TRACK_SETTLE:
                    if (timer == TIMER_BITS'(TRACK_SETTLE_CYCLES - 1)) begin
                        if (trial == '0) go(S_CLOSE_RESTART);
                        else go(S_SEARCH_RESTART);
                    end

                // restart, then turn the pumps on with the preset still held
                S_CLOSE_RESTART:
                    go(S_CLOSE);

                S_CLOSE:
                    if (timer == TIMER_BITS'(CLOSE_CYCLES - 1)) begin
                        calibration_done <= 1'b1;
                        run_length <= '0;
                        go(S_CLOSED);
                    end

                // watch lock, track vctrl, take commands
                S_CLOSED: begin
                    // After a long standby only the pivot carries the loop until ac_zero falls, and
                    // the ac paths then hold whatever error is left for microseconds. The release
                    // therefore waits for the helper's flags to stay clear for the pivot's pull-in.
                    if (wake_zero) begin
                        clear_cycles <= flagged ? '0 : clear_cycles + 1'b1;
                        if (!flagged && clear_cycles == ZERO_BITS'(WAKE_ZERO_CYCLES - 1)) begin
                            rezero <= 1'b0;
                            wake_zero <= 1'b0;
                        end
                    end else if (timer == TIMER_BITS'(AC_ZERO_CYCLES - 1)) begin
                        rezero <= 1'b0;
                    end

                    if (flagged == lock_state) run_length <= run_length + 16'd1;
                    else run_length <= '0;
                    if (!lock_state && !flagged && lock_reached) begin
                        lock_state <= 1'b1;
                        run_length <= '0;
                    end
                    if (lock_state && flagged && loss_reached) begin
                        lock_state <= 1'b0;
                        lock_lost <= 1'b1;
                        go(S_RELOCK_PUMPS);
                    end

                    // The pivot can settle a whole reference cycle from the helper's zero, where
                    // the two pumps cancel and lock never comes. Restart once the helper has
                    // flagged in RELOCK_FLAGS cycles without lock. The ac paths would hold the
                    // old phase through the restart, so they are re-zeroed as after a long wake.
                    if (!lock_state && flagged) unlocked_flags <= unlocked_flags + 1'b1;
                    if (!lock_state && flagged && relock_reached) begin
                        rezero <= 1'b1;
                        wake_zero <= 1'b1;
                        clear_cycles <= '0;
                        go(S_RELOCK_PUMPS);
                    end

                    track_timer <= track_timer + 1'b1;
                    if (lock_state && tracking_enable) begin
                        tracking_end <= (vctrl_above && track_code == 7'd127) || (vctrl_below && track_code == 7'd0);
                        if (track_timer == TRACK_BITS'(TRACK_INTERVAL - 1)) begin
                            if (vctrl_above && track_code != 7'd127) track_code <= track_code + 7'd1;
                            if (vctrl_below && track_code != 7'd0) track_code <= track_code - 7'd1;
                        end
                    end else begin
                        tracking_end <= 1'b0;
                    end

                    if (force_band) band_code <= band_set_loop;

                    if (!present_loop) begin
                        if (lock_state) lock_lost <= 1'b1;
                        lock_state <= 1'b0;
                        go(S_RELOCK_PUMPS);
                    end else if (calibrate_request) begin
                        lock_state <= 1'b0;
                        go(S_RESET);
                    end else if (standby_request) begin
                        long_standby <= 1'b0;
                        go(S_FREEZE);
                    end
                end

                // restart after a loss of lock, of the reference, or of the helper's agreement
                S_RELOCK_PUMPS:
                    go(S_RELOCK_RUN);

                S_RELOCK_RUN:
                    if (present_loop) begin
                        run_length <= '0;
                        go(S_CLOSED);
                    end

                // enter standby one step a cycle
                S_FREEZE: begin
                    lock_state <= 1'b0;
                    go(S_PUMPS_OFF);
                end

                S_PUMPS_OFF:
                    go(S_RUN_OFF);

                S_RUN_OFF:
                    go(S_STANDBY);

                // time the standby
                S_STANDBY: begin
                    if (timer >= TIMER_BITS'(LONG_STANDBY_CYCLES - 1) || !present_loop) long_standby <= 1'b1;
                    if (!standby_request) go(S_WAKE_OSC);
                end

                // wake in the reverse order
                S_WAKE_OSC: begin
                    clear_cycles <= '0;
                    if (long_standby) begin
                        rezero <= 1'b1;
                        wake_zero <= 1'b1;
                    end
                    if (timer == TIMER_BITS'(STARTUP_CYCLES - 1)) go(S_WAKE_RUN);
                end

                S_WAKE_RUN:
                    go(S_WAKE_LOOP);

                S_WAKE_LOOP: begin
                    run_length <= '0;
                    go(S_CLOSED);
                end

                default:
                    go(S_RESET);
            endcase

            // end a band search when the band is forced
            if (calibrating && !search_track && !checking_end && force_band) begin
                search_track <= 1'b1;
                trial <= 7'b1000000;
                band_code <= band_set_loop;
                go(S_PRESET);
            end

            // restart a calibration that lost its reference
            if (calibrating && !present_loop) go(S_RESET);
        end

    // decode the analog controls
    typedef struct packed {
        logic osc;
        logic run;
        logic preset_on;
        logic preset_sel;
        logic loop_on;
        logic helper_on;
        logic freeze;
    } controls_t;

    controls_t controls, controls_q;
    logic helper_closed;

    assign helper_closed = !(lock_state && pump_off_after_lock);

    always_comb begin
        controls = '0;
        controls.osc = 1'b1;
        controls.run = 1'b1;
        case (state)
            S_RESET:
                controls = '0;
            S_PRESET, S_SEARCH_RESTART, S_TRACK_SETTLE: begin
                controls.run = 1'b0;
                controls.preset_on = 1'b1;
                controls.preset_sel = !search_track;
            end
            S_WINDOW, S_DECIDE: begin
                controls.preset_on = 1'b1;
                controls.preset_sel = !search_track;
            end
            S_CLOSE_RESTART: begin
                controls.run = 1'b0;
                controls.preset_on = 1'b1;
            end
            S_CLOSE: begin
                controls.preset_on = 1'b1;
                controls.loop_on = 1'b1;
                controls.helper_on = 1'b1;
            end
            S_CLOSED: begin
                controls.loop_on = 1'b1;
                controls.helper_on = helper_closed;
            end
            S_RELOCK_PUMPS: ;
            S_RELOCK_RUN:
                controls.run = 1'b0;
            S_FREEZE: begin
                controls.loop_on = 1'b1;
                controls.helper_on = helper_closed;
                controls.freeze = 1'b1;
            end
            S_PUMPS_OFF:
                controls.freeze = 1'b1;
            S_RUN_OFF, S_WAKE_OSC: begin
                controls.run = 1'b0;
                controls.freeze = 1'b1;
            end
            S_STANDBY: begin
                controls.osc = 1'b0;
                controls.run = 1'b0;
                controls.freeze = 1'b1;
            end
            S_WAKE_RUN:
                controls.freeze = 1'b1;
            S_WAKE_LOOP: begin
                controls.loop_on = 1'b1;
                controls.helper_on = 1'b1;
                controls.freeze = 1'b1;
            end
            default:
                controls = '0;
        endcase
    end

    // register every output
    always_ff @(posedge ref16 or negedge loop_rst_n)
        if (!loop_rst_n) begin
            controls_q <= '0;
            ac_zero <= 1'b1;
            band <= BAND_SET_RESET;
            track <= 7'd64;
        end else begin
            controls_q <= controls;
            ac_zero <= rezero;
            band <= band_code;
            track <= track_code;
        end

    assign osc_on = controls_q.osc;
    assign clock_on = controls_q.osc;
    assign driver_on = controls_q.osc;
    assign run = controls_q.run;
    assign preset_on = controls_q.preset_on;
    assign preset_sel = controls_q.preset_sel;
    assign loop_on = controls_q.loop_on;
    assign helper_on = controls_q.helper_on;
    assign freeze = controls_q.freeze;

    // The lock pin falls with the reference at once, since the loop clock stops with it.
    logic lock_q;

    always_ff @(posedge ref16 or negedge loop_rst_n)
        if (!loop_rst_n) lock_q <= 1'b0;
        else lock_q <= lock_state;

    assign lock = lock_q & present_loop;

    // send status snapshots
    localparam int SNAPSHOT_BITS = 19;
    logic [SNAPSHOT_BITS-1:0] snapshot;
    logic snapshot_toggle;
    logic [1:0] snapshot_ack_sync;
    logic snapshot_ack;
    logic in_standby, busy;

    assign in_standby = state == S_FREEZE || state == S_PUMPS_OFF || state == S_RUN_OFF || state == S_STANDBY
        || state == S_WAKE_OSC || state == S_WAKE_RUN || state == S_WAKE_LOOP;
    assign busy = state != S_CLOSED;

    always_ff @(posedge ref16 or negedge loop_rst_n)
        if (!loop_rst_n) begin
            snapshot <= '0;
            snapshot_toggle <= 1'b0;
            snapshot_ack_sync <= '0;
        end else begin
            snapshot_ack_sync <= {snapshot_ack_sync[0], snapshot_ack};
            if (snapshot_toggle == snapshot_ack_sync[1]) begin
                snapshot <= {busy, in_standby, tracking_end, lock_lost, calibration_failed, calibration_done,
                             lock_state, band_code, track_code};
                snapshot_toggle <= ~snapshot_toggle;
            end
        end

    // ---------------------------------------------------------------- register clock domain

    // release reset on the register clock
    logic [1:0] reg_reset_sync;
    logic reg_rst_n;

    always_ff @(posedge reg_clk or negedge rst_n)
        if (!rst_n) reg_reset_sync <= 2'b00;
        else reg_reset_sync <= {reg_reset_sync[0], 1'b1};

    assign reg_rst_n = reg_reset_sync[1];

    // synchronise ref_present straight into the register clock
    logic [1:0] present_reg_sync;
    logic present_reg;

    always_ff @(posedge reg_clk or negedge present_clear_n)
        if (!present_clear_n) present_reg_sync <= 2'b00;
        else present_reg_sync <= {present_reg_sync[0], 1'b1};

    assign present_reg = present_reg_sync[1];

    // hold the written registers and send them as one word
    logic [2:0] ctrl_q;
    logic [4:0] band_set_q;
    logic [7:0] lock_cfg_q;
    logic calibrate_pending, clear_pending, dirty;
    logic [1:0] write_ack_sync;
    logic write_busy, capture, write_strobe;

    assign write_busy = write_toggle != write_ack_sync[1];
    assign capture = dirty && !write_busy;
    assign write_strobe = reg_en && reg_we;

    always_ff @(posedge reg_clk or negedge reg_rst_n)
        if (!reg_rst_n) begin
            ctrl_q <= CTRL_RESET[3:1];
            band_set_q <= BAND_SET_RESET;
            lock_cfg_q <= LOCK_CFG_RESET;
            calibrate_pending <= 1'b0;
            clear_pending <= 1'b0;
            dirty <= 1'b0;
            write_word <= {2'b00, CTRL_RESET[3:1], BAND_SET_RESET, LOCK_CFG_RESET};
            write_toggle <= 1'b0;
            write_ack_sync <= '0;
        end else begin
            write_ack_sync <= {write_ack_sync[0], write_sync[2]};

            if (capture) begin
                write_word <= {calibrate_pending, clear_pending, ctrl_q, band_set_q, lock_cfg_q};
                write_toggle <= ~write_toggle;
                calibrate_pending <= 1'b0;
                clear_pending <= 1'b0;
                dirty <= 1'b0;
            end

            if (write_strobe) begin
                case (reg_addr)
                    ADDR_CTRL: begin
                        ctrl_q <= reg_wdata[3:1];
                        calibrate_pending <= (calibrate_pending && !capture) || reg_wdata[0];
                        clear_pending <= (clear_pending && !capture) || reg_wdata[4];
                        dirty <= 1'b1;
                    end
                    ADDR_BAND_SET: begin
                        band_set_q <= reg_wdata[4:0];
                        dirty <= 1'b1;
                    end
                    ADDR_LOCK_CFG: begin
                        lock_cfg_q <= reg_wdata;
                        dirty <= 1'b1;
                    end
                    default: ;
                endcase
            end
        end

    // take status snapshots
    logic [SNAPSHOT_BITS-1:0] status_word;
    logic [2:0] snapshot_sync;

    assign snapshot_ack = snapshot_sync[2];

    always_ff @(posedge reg_clk or negedge reg_rst_n)
        if (!reg_rst_n) begin
            snapshot_sync <= '0;
            status_word <= '0;
        end else begin
            snapshot_sync <= {snapshot_sync[1:0], snapshot_toggle};
            if (snapshot_sync[2] != snapshot_sync[1]) status_word <= snapshot;
        end

    // read
    logic status_busy, status_standby, status_tracking_end, status_lock_lost;
    logic status_failed, status_done, status_lock;
    logic [4:0] status_band;
    logic [6:0] status_track;
    logic [7:0] status;

    assign {status_busy, status_standby, status_tracking_end, status_lock_lost, status_failed, status_done,
            status_lock, status_band, status_track} = status_word;
    assign status = {status_busy, status_standby, status_tracking_end, !present_reg, status_lock_lost,
                     status_failed, status_done, status_lock && present_reg};

    always_ff @(posedge reg_clk or negedge reg_rst_n)
        if (!reg_rst_n) reg_rdata <= '0;
        else if (reg_en && !reg_we)
            case (reg_addr)
                ADDR_CTRL: reg_rdata <= {4'b0000, ctrl_q, 1'b0};
                ADDR_BAND_SET: reg_rdata <= {3'b000, band_set_q};
                ADDR_STATUS: reg_rdata <= status;
                ADDR_BAND: reg_rdata <= {3'b000, status_band};
                ADDR_LOCK_CFG: reg_rdata <= lock_cfg_q;
                ADDR_TRACK: reg_rdata <= {1'b0, status_track};
                default: reg_rdata <= '0;
            endcase

endmodule
