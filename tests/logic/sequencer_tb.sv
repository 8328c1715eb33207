// Self-checking testbench of the sequencer against its cycle-level reference.
`timescale 1ns / 1ps

module sequencer_tb;

    localparam int PERIOD = 20;
    localparam int READY_EDGES = 16;
    localparam int RANDOM_CHANGES = 600;
    localparam int PRINTED_FAILURES = 20;

    logic clk_seq = 1'b0;
    logic en;

    int seed = 1789;
    int checks = 0;
    int failures = 0;
    int enables = 0;
    int aborts = 0;

    // DESIGNS AND REFERENCES
    // A second pair with other stage counts sees the same stimulus, so the parameters are checked too.
    wire [4:0] dut_out, model_out, model_known;
    wire [4:0] short_out, short_model_out, short_known;

    sequencer dut (
        .clk_seq, .en,
        .bias_en(dut_out[4]), .lo_en(dut_out[3]), .div_rst(dut_out[2]), .sw_en(dut_out[1]), .ready(dut_out[0])
    );
    sequencer_model model (
        .clk_seq, .en,
        .bias_en(model_out[4]), .lo_en(model_out[3]), .div_rst(model_out[2]), .sw_en(model_out[1]),
        .ready(model_out[0]), .known(model_known)
    );

    sequencer #(.RELEASE_STAGES(2), .READY_STAGES(3)) short_dut (
        .clk_seq, .en,
        .bias_en(short_out[4]), .lo_en(short_out[3]), .div_rst(short_out[2]), .sw_en(short_out[1]),
        .ready(short_out[0])
    );
    sequencer_model #(.RELEASE_STAGES(2), .READY_STAGES(3)) short_model (
        .clk_seq, .en,
        .bias_en(short_model_out[4]), .lo_en(short_model_out[3]), .div_rst(short_model_out[2]),
        .sw_en(short_model_out[1]), .ready(short_model_out[0]), .known(short_known)
    );

    always #(PERIOD / 2) clk_seq = ~clk_seq;

    // CHECKS
    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= PRINTED_FAILURES) $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    // Where the reference leaves an output open, only the order of the sequence is checked.
    function automatic bit in_order(input logic [4:0] out);
        if (out[0] === 1'b1 && out[1] !== 1'b1) return 1'b0;
        if (out[1] === 1'b1 && out[2] !== 1'b0) return 1'b0;
        if (out[2] === 1'b0 && out[4] !== 1'b1) return 1'b0;
        if (out[4] !== out[3]) return 1'b0;
        return 1'b1;
    endfunction

    function automatic bit agrees(input logic [4:0] out, input logic [4:0] expected, input logic [4:0] known);
        for (int i = 0; i < 5; i++)
            if (known[i] && out[i] !== expected[i]) return 1'b0;
        return in_order(out);
    endfunction

    task automatic compare(input string when);
        check(agrees(dut_out, model_out, model_known),
              $sformatf("%s: outputs %b, reference %b where %b", when, dut_out, model_out, model_known));
        check(agrees(short_out, short_model_out, short_known),
              $sformatf("%s, short variant: outputs %b, reference %b where %b", when, short_out,
                        short_model_out, short_known));
    endtask

    // Samples fall half a nanosecond off the whole-nanosecond grid of en, so they never race a change.
    always @(posedge clk_seq) begin
        #4.5;
        compare("early in the cycle");
        #10;
        compare("late in the cycle");
    end

    always @(en) begin
        #0.5;
        compare("just after en changed");
    end

    // STIMULUS HELPERS
    // en moves on whole nanoseconds and never on a clock edge, so the design and the reference see the
    // same order of events.
    always @(en)
        if ($realtime > 0 && $rtoi($realtime) % (PERIOD / 2) == 0)
            $fatal(1, "en changed on a clock edge at %t", $realtime);

    task automatic after_edge(input int offset);
        @(posedge clk_seq);
        #(offset);
    endtask

    task automatic hold(input int duration);
        int target;
        target = $rtoi($realtime) + duration;
        if (target % (PERIOD / 2) == 0) target += 3;
        #(target - $rtoi($realtime));
    endtask

    // WAKE-UP TIMING
    realtime en_rise, bias_rise, release_fall, switch_rise, ready_rise;

    always @(posedge en) en_rise = $realtime;
    always @(posedge dut_out[4]) bias_rise = $realtime;
    always @(negedge dut_out[2]) release_fall = $realtime;
    always @(posedge dut_out[1]) switch_rise = $realtime;
    always @(posedge dut_out[0]) ready_rise = $realtime;

    // SCENARIO COUNTS
    // An enable is a rise of en after it was low, and an abort is a fall of en before the reference raised
    // ready.
    bit ready_since_enable = 1'b0;

    always @(posedge model_out[0]) ready_since_enable = 1'b1;

    always @(en) begin
        if ($realtime > 0 && en === 1'b1) begin
            enables++;
            ready_since_enable = 1'b0;
        end
        if (en === 1'b0 && !ready_since_enable) aborts++;
    end

    // SEQUENCES
    task automatic fall_at_each_stage(input int offset);
        for (int stage = 0; stage <= READY_EDGES + 1; stage++) begin
            after_edge(5);
            en = 1'b0;
            after_edge(1);
            en = 1'b1;
            repeat (stage) @(posedge clk_seq);
            #(offset);
            en = 1'b0;
            repeat (2) @(posedge clk_seq);
        end
    endtask

    task automatic short_pulse(input int offset, input int width);
        after_edge(offset);
        en = 1'b0;
        after_edge(offset);
        en = 1'b1;
        #(width);
        en = 1'b0;
        repeat (4) @(posedge clk_seq);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // POWER-UP WITH EN HIGH
        en = 1'b1;
        #1;
        check($isunknown(dut_out), "power-up state unknown before any edge");
        repeat (READY_EDGES + 2) @(posedge clk_seq);
        #1;
        check(model_known === 5'b11111 && dut_out === 5'b11011, "running after the power-up flush");

        // CLEAR AND WAKE-UP
        after_edge(7);
        en = 1'b0;
        repeat (3) @(posedge clk_seq);
        after_edge(13);
        en = 1'b1;
        repeat (READY_EDGES + 2) @(posedge clk_seq);
        #1;
        $display("en %0.1f, bias_en +%0.1f, div_rst falls +%0.1f, sw_en +%0.1f, ready +%0.1f ns",
                 en_rise, bias_rise - en_rise, release_fall - en_rise, switch_rise - en_rise,
                 ready_rise - en_rise);
        check(bias_rise - en_rise > 2 * PERIOD && bias_rise - en_rise < 3 * PERIOD,
              "bias_en two to three cycles after en");
        check(release_fall - bias_rise == 5 * PERIOD, "div_rst falls 5 cycles after bias_en");
        check(switch_rise - release_fall == PERIOD, "sw_en one cycle after div_rst falls");
        check(ready_rise - switch_rise == 7 * PERIOD, "ready 7 cycles after sw_en");
        check(ready_rise - en_rise <= 340.0, "ready within 340 ns of en");

        // EN FALLING AT EACH STAGE
        // Early in the cycle, late in the cycle and just before the next edge.
        fall_at_each_stage(2);
        fall_at_each_stage(7);
        fall_at_each_stage(18);

        // RE-ENABLE BEFORE READY
        // Low for 3 ns between two edges, then for 15 ns across one.
        for (int low = 3; low <= 15; low += 12) begin
            for (int stage = 1; stage < READY_EDGES; stage++) begin
                after_edge(5);
                en = 1'b0;
                after_edge(3);
                en = 1'b1;
                repeat (stage) @(posedge clk_seq);
                #(4);
                en = 1'b0;
                #(low);
                en = 1'b1;
                repeat (READY_EDGES + 1) @(posedge clk_seq);
                #1;
                check(dut_out === 5'b11011, $sformatf("running after re-enable at stage %0d", stage));
                check(ready_rise > en_rise && ready_rise - en_rise <= 340.0,
                      "ready within 340 ns of the re-enable");
            end
        end

        // SHORT EN PULSES
        // Highs shorter than a period, with and without an edge inside, then lows as short while running.
        // Even offsets and odd widths keep every change off the clock edges.
        for (int width = 1; width < PERIOD; width += 2) begin
            short_pulse(2, width);
            short_pulse(6, width);
            short_pulse(12, width);
            short_pulse(16, width);
        end
        after_edge(3);
        en = 1'b1;
        for (int width = 2; width < PERIOD; width += 2) begin
            repeat (READY_EDGES + 1) @(posedge clk_seq);
            #(3 + width % 3 * 4);
            en = 1'b0;
            #(width);
            en = 1'b1;
        end
        repeat (READY_EDGES + 1) @(posedge clk_seq);

        // RANDOM EN
        // A quarter of the steps are shorter than a period, the rest reach far into the sequence or past it.
        after_edge(3);
        for (int change = 0; change < RANDOM_CHANGES; change++) begin
            int kind, duration;
            kind = $dist_uniform(seed, 0, 3);
            if (kind == 0) duration = $dist_uniform(seed, 1, PERIOD - 1);
            else if (kind == 1) duration = $dist_uniform(seed, PERIOD, READY_EDGES * PERIOD);
            else duration = $dist_uniform(seed, PERIOD, 2 * READY_EDGES * PERIOD);
            en = ~en;
            hold(duration);
        end

        en = 1'b0;
        repeat (2) @(posedge clk_seq);
        #1;
        $display("enables = %0d", enables);
        $display("aborts = %0d", aborts);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #5ms;
        $fatal(1, "sequencer_tb did not finish");
    end

endmodule
