// Every power-up state of the sequencer's flops, each run with en high until ready and then cleared by en.
`timescale 1ns / 1ps

module power_up_sweep #(
    parameter int RELEASE_STAGES = 5,
    parameter int READY_STAGES = 7
) (
    output bit done,
    output int flops,
    output int states,
    output int checks,
    output int failures
);

    localparam int PERIOD = 20;
    localparam int PRINTED_FAILURES = 10;

    // EDGES TO EACH OUTPUT
    localparam int BIAS_EDGES = 3;
    localparam int RELEASE_EDGES = BIAS_EDGES + RELEASE_STAGES;
    localparam int SWITCH_EDGES = RELEASE_EDGES + 1;
    localparam int READY_EDGES = SWITCH_EDGES + READY_STAGES;
    localparam int EDGES = READY_EDGES + 2;  // one edge to clear a foreign state, one to spare

    // SNAPSHOTS
    // The five output words of the sequence, bias_en first, in the order in which they come.
    localparam int OFF = 0;
    localparam int BIASED = 1;
    localparam int RELEASED = 2;
    localparam int SWITCHING = 3;
    localparam int RUNNING = 4;
    localparam int ILLEGAL = -1;

    logic clk_seq = 1'b0;
    logic en = 1'b0;
    wire [4:0] out;

    sequencer #(.RELEASE_STAGES(RELEASE_STAGES), .READY_STAGES(READY_STAGES)) dut (
        .clk_seq, .en, .bias_en(out[4]), .lo_en(out[3]), .div_rst(out[2]), .sw_en(out[1]), .ready(out[0])
    );

    always #(PERIOD / 2) clk_seq = ~clk_seq;

    function automatic int snapshot(input logic [4:0] word);
        case (word)
            5'b00100: return OFF;
            5'b11100: return BIASED;
            5'b11000: return RELEASED;
            5'b11010: return SWITCHING;
            5'b11011: return RUNNING;
            default: return ILLEGAL;
        endcase
    endfunction

    function automatic int snapshot_after(input int edges);
        if (edges < BIAS_EDGES) return OFF;
        if (edges < RELEASE_EDGES) return BIASED;
        if (edges < SWITCH_EDGES) return RELEASED;
        if (edges < READY_EDGES) return SWITCHING;
        return RUNNING;
    endfunction

    // Cycles that the sequence spends in each snapshot before the next one.
    function automatic int cycles_in(input int step);
        case (step)
            BIASED: return RELEASE_STAGES;
            RELEASED: return 1;
            SWITCHING: return READY_STAGES;
            default: return 0;
        endcase
    endfunction

    function automatic string name_of(input int step);
        case (step)
            OFF: return "off";
            BIASED: return "biased";
            RELEASED: return "released";
            SWITCHING: return "switching";
            RUNNING: return "running";
            default: return "out of order";
        endcase
    endfunction

    function automatic string bits_of(input longint state);
        string text = "";
        for (int i = flops - 1; i >= 0; i--) text = {text, state[i] ? "1" : "0"};
        return text;
    endfunction

    task automatic check(input bit condition, input longint state, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= PRINTED_FAILURES) $display("FAIL, power-up state %s: %s", bits_of(state), what);
        end
    endtask

    longint sequence_state[0:EDGES];
    int step[0:EDGES];

    // The edge count at which a wake-up passes through the state, or -1 for a foreign state.
    function automatic int position_of(input longint state);
        for (int edges = 0; edges <= EDGES; edges++)
            if (sequence_state[edges] == state) return edges;
        return -1;
    endfunction

    task automatic power_up(input longint state);
        @(posedge clk_seq);
        #3;
        en = 1'b1;
        dut.chain = state;
        #1;
        step[0] = snapshot(out);
        for (int edges = 1; edges <= EDGES; edges++) begin
            @(posedge clk_seq);
            #5;
            step[edges] = snapshot(out);
        end
        en = 1'b0;
        #0.5;
        check(out === 5'b00100, state, $sformatf("outputs %b just after en fell", out));
    endtask

    task automatic judge(input longint state);
        int position, held;
        position = position_of(state);

        // A state of the sequence itself can't be told from a wake-up that reached it, so the outputs take
        // the sequence up from there.
        if (position >= 0) begin
            for (int edges = 0; edges <= EDGES; edges++)
                check(step[edges] == snapshot_after(position + edges), state,
                      $sformatf("%s after %0d edges, %s expected", name_of(step[edges]), edges,
                                name_of(snapshot_after(position + edges))));
            return;
        end

        // Any other state starts with every output off, and each step then lasts exactly its count.
        check(step[0] == OFF, state, $sformatf("%s at power-up", name_of(step[0])));
        held = 0;
        for (int edges = 1; edges <= EDGES; edges++) begin
            held++;
            if (step[edges] == step[edges - 1]) begin
                check(step[edges] != ILLEGAL, state, $sformatf("outputs out of order after %0d edges", edges));
                continue;
            end
            check(step[edges] == step[edges - 1] + 1 && step[edges - 1] != ILLEGAL, state,
                  $sformatf("%s follows %s after %0d edges", name_of(step[edges]), name_of(step[edges - 1]),
                            edges));
            if (step[edges - 1] != OFF)
                check(held == cycles_in(step[edges - 1]), state,
                      $sformatf("%s held %0d cycles, %0d expected", name_of(step[edges - 1]), held,
                                cycles_in(step[edges - 1])));
            held = 0;
        end
        check(step[EDGES] == RUNNING, state, $sformatf("%s after %0d edges", name_of(step[EDGES]), EDGES));
    endtask

    initial begin
        flops = $bits(dut.chain);
        if (flops > 24) $fatal(1, "%0d flops are too many to try every power-up state", flops);

        // STATES OF THE SEQUENCE
        // Taken from a wake-up after a clear, one a clk_seq edge.
        @(posedge clk_seq);
        #3 en = 1'b1;
        sequence_state[0] = dut.chain;
        for (int edges = 1; edges <= EDGES; edges++) begin
            @(posedge clk_seq);
            #5 sequence_state[edges] = dut.chain;
        end
        en = 1'b0;

        // EVERY POWER-UP STATE
        for (longint state = 0; state < 2 ** flops; state++) begin
            power_up(state);
            judge(state);
            states++;
        end

        // EN FALLING BEFORE ANY EDGE
        for (longint state = 0; state < 2 ** flops; state++) begin
            @(negedge clk_seq);
            #3;
            en = 1'b1;
            dut.chain = state;
            #1 en = 1'b0;
            #0.5;
            check(out === 5'b00100, state, $sformatf("outputs %b just after en fell", out));
        end

        done = 1'b1;
    end

endmodule

module sequencer_power_up;

    bit done, short_done;
    int flops, states, checks, failures;
    int short_flops, short_states, short_checks, short_failures;

    // A second sweep with other stage counts checks the parameters too.
    power_up_sweep shipped (.done, .flops, .states, .checks, .failures);
    power_up_sweep #(.RELEASE_STAGES(2), .READY_STAGES(3)) short_variant (
        .done(short_done), .flops(short_flops), .states(short_states), .checks(short_checks),
        .failures(short_failures)
    );

    initial begin
        wait (done && short_done);
        $display("power_up_flops = %0d", flops);
        $display("power_up_states = %0d", states);
        $display("power_up_flops_short = %0d", short_flops);
        $display("power_up_states_short = %0d", short_states);
        $display("power_up_checks = %0d", checks + short_checks);
        $display("power_up_failures = %0d", failures + short_failures);
        $finish;
    end

endmodule
