// Quick Icarus run of the sequencer from a clear, from power-up with en high, and from corrupted states.
`timescale 1ns / 1ps

module sequencer_smoke;

    localparam real PERIOD = 20.0;
    localparam int LENGTH = 14;

    logic clk_seq = 1'b0;
    logic en;
    wire bias_en, lo_en, div_rst, sw_en, ready;

    logic [LENGTH-1:0] corrupted_states [3] = '{
        14'b11111111111110,
        14'b10000000000001,
        14'b11111101111111
    };

    int checks = 0;
    int failures = 0;
    realtime en_rise, bias_rise, release_fall, switch_rise, ready_rise;

    sequencer dut (.clk_seq, .en, .bias_en, .lo_en, .div_rst, .sw_en, .ready);

    always #(PERIOD / 2) clk_seq = ~clk_seq;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %t: %s (bias_en %b lo_en %b div_rst %b sw_en %b ready %b)",
                     $realtime, what, bias_en, lo_en, div_rst, sw_en, ready);
        end
    endtask

    task automatic check_cleared(input string when);
        check({bias_en, lo_en, div_rst, sw_en, ready} === 5'b00100, {"cleared outputs ", when});
    endtask

    task automatic check_running(input string when);
        check({bias_en, lo_en, div_rst, sw_en, ready} === 5'b11011, {"running outputs ", when});
    endtask

    // ORDER MONITOR
    // Once known, an output may only be high when every earlier step is also in place.
    always @(bias_en, lo_en, div_rst, sw_en, ready) begin
        #0.001;
        if (ready === 1'b1 && sw_en !== 1'b1) check(0, "ready without sw_en");
        if (sw_en === 1'b1 && div_rst !== 1'b0) check(0, "sw_en while divider in reset");
        if (div_rst === 1'b0 && bias_en !== 1'b1) check(0, "divider released without bias");
        if (bias_en !== lo_en) check(0, "bias_en and lo_en differ");
    end

    always @(posedge en) en_rise = $realtime;
    always @(posedge bias_en) bias_rise = $realtime;
    always @(negedge div_rst) release_fall = $realtime;
    always @(posedge sw_en) switch_rise = $realtime;
    always @(posedge ready) ready_rise = $realtime;

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // POWER-UP WITH EN HIGH
        en = 1'b1;
        #1;
        check($isunknown(ready), "flops start unknown");
        repeat (LENGTH + 3) @(posedge clk_seq);
        #1;
        check(!$isunknown({bias_en, lo_en, div_rst, sw_en, ready}), "flushed after power-up with en high");
        check_running("after power-up with en high");

        // CLEAR
        #7 en = 1'b0;
        #0.5;
        check_cleared("right after en falls");
        repeat (3) @(posedge clk_seq);
        #1 check_cleared("with en low and clock running");

        // WAKE-UP
        @(posedge clk_seq);
        #13 en = 1'b1;
        wait (ready === 1'b1);
        #1;
        $display("en %0.1f, bias_en +%0.1f, div_rst falls +%0.1f, sw_en +%0.1f, ready +%0.1f ns",
                 en_rise, bias_rise - en_rise, release_fall - en_rise, switch_rise - en_rise,
                 ready_rise - en_rise);
        check(bias_rise - en_rise >= 2 * PERIOD && bias_rise - en_rise <= 3 * PERIOD,
              "bias_en two to three cycles after en");
        check(release_fall - bias_rise == 5 * PERIOD, "div_rst falls 5 cycles after bias_en");
        check(switch_rise - release_fall == PERIOD, "sw_en one cycle after div_rst falls");
        check(ready_rise - switch_rise == 7 * PERIOD, "ready 7 cycles after sw_en");
        check(ready_rise - en_rise <= 340.0, "ready within 340 ns of en");
        check_running("after wake-up");

        // CORRUPTED STATES
        // Deposit non-thermometer states with en high and the late stages set.
        foreach (corrupted_states[i]) begin
            @(negedge clk_seq);
            dut.sync = 2'b11;
            dut.stage = corrupted_states[i];
            #1;
            check(ready === 1'b0, $sformatf("ready low from state %b", corrupted_states[i]));
            repeat (LENGTH) @(posedge clk_seq);
            #1 check_running($sformatf("after flushing state %b", corrupted_states[i]));
        end

        // SHORT EN PULSE
        en = 1'b0;
        #30 en = 1'b1;
        #5 en = 1'b0;
        repeat (4) @(posedge clk_seq);
        #1 check_cleared("after a 5 ns en pulse");

        $display("smoke: %0d checks, %0d failures", checks, failures);
        if (failures != 0) $fatal(1, "sequencer smoke run failed");
        $finish;
    end

endmodule
