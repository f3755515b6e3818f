// girdclk_ctrl reset testbench

`timescale 1ns / 1ps

module girdclk_ctrl_reset_tb;

    logic ref16 = 1'b0;
    `include "girdclk_ctrl_ports.svh"

    // loop clock 78.125 MHz, register clock unrelated to it
    always #6.4 ref16 = ~ref16;
    always #5.3 reg_clk = ~reg_clk;

    task automatic show(input string when);
        $display("check %s reg_rdata %b", when, reg_rdata);
        $display("check %s lock %b", when, lock);
        $display("check %s band %b", when, band);
        $display("check %s track %b", when, track);
        $display("check %s preset_sel %b", when, preset_sel);
        $display("check %s osc_on %b", when, osc_on);
        $display("check %s clock_on %b", when, clock_on);
        $display("check %s run %b", when, run);
        $display("check %s freeze %b", when, freeze);
        $display("check %s ac_zero %b", when, ac_zero);
        $display("check %s loop_on %b", when, loop_on);
        $display("check %s preset_on %b", when, preset_on);
        $display("check %s helper_on %b", when, helper_on);
        $display("check %s driver_on %b", when, driver_on);
        $display("check %s flag_clear %b", when, flag_clear);
    endtask

    initial begin
        // assert reset before either clock has an edge
        #1 rst_n = 1'b0;
        #1 show("reset");
        #50 show("reset_clocked");

        // release it and let both domains leave reset
        @(negedge reg_clk) rst_n = 1'b1;
        #200 show("released");

        // read STATUS through the port
        @(negedge reg_clk) begin
            reg_en = 1'b1;
            reg_addr = 3'd2;
        end
        @(negedge reg_clk) reg_en = 1'b0;
        #20 show("read");
        $display("done");
        $finish;
    end

endmodule
