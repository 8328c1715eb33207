// Icarus reset test of the sequencer, which counts every unknown output once it must be known.
`timescale 1ns / 1ps

module sequencer_reset;

    localparam int PERIOD = 20;
    localparam int READY_EDGES = 16;
    localparam int CASES = 5;

    // CASES
    // 0: en falls from unknown to low at power-up, clock running
    // 1: en low from time zero, known from the first clock edge
    // 2: power-up with en high, left to run through the whole sequence
    // 3: power-up with en high, en falling before the sequence has flushed
    // 4: power-up with en high and clk_seq stopped, en falling with no clock edge
    logic clk_seq = 1'b0;
    logic clk_stopped = 1'b0;
    logic [CASES-1:0] en;
    logic en_quiet = 1'b0;  // no event at time zero
    logic [CASES-1:0] must_be_known = '0;
    wire [5*CASES-1:0] out;  // five outputs a case, bias_en highest

    logic output_bit;
    int x_outputs = 0;
    int samples = 0;

    wire [CASES-1:0] case_clk = {clk_stopped, {CASES - 1{clk_seq}}};
    wire [CASES-1:0] case_en = {en[CASES-1:2], en_quiet, en[0]};

    for (genvar i = 0; i < CASES; i++) begin : cases
        sequencer dut (
            .clk_seq(case_clk[i]), .en(case_en[i]),
            .bias_en(out[5*i+4]), .lo_en(out[5*i+3]), .div_rst(out[5*i+2]), .sw_en(out[5*i+1]), .ready(out[5*i])
        );
    end

    always #(PERIOD / 2) clk_seq = ~clk_seq;

    // SAMPLING
    // Every 2.5 ns, off the whole-nanosecond grid of the stimulus. Each bit is compared with 0 and 1,
    // because $isunknown of a bit select with a variable index reads known bits as unknown in Icarus 13.
    initial begin
        #0.25;
        forever begin
            for (int i = 0; i < CASES; i++) begin
                if (must_be_known[i]) begin
                    samples++;
                    for (int bit_index = 0; bit_index < 5; bit_index++) begin
                        output_bit = out[5*i+bit_index];
                        if (output_bit !== 1'b0 && output_bit !== 1'b1) begin
                            x_outputs++;
                            if (x_outputs <= 20)
                                $display("unknown output %0d of case %0d at %0.2f ns: %b", bit_index, i,
                                         $realtime, out[5*i+:5]);
                        end
                    end
                end
            end
            #2.5;
        end
    end

    // EN PER CASE
    initial begin
        #1 en[0] = 1'b0;
        must_be_known[0] = 1'b1;
        #(10 * PERIOD) en[0] = 1'b1;
        #(20 * PERIOD) en[0] = 1'b0;
        #(3 * PERIOD + 7) en[0] = 1'b1;
        #(8 * PERIOD) en[0] = 1'b0;
    end

    initial begin
        @(posedge clk_seq);
        #1 must_be_known[1] = 1'b1;
        #(5 * PERIOD) en_quiet = 1'b1;
        #(20 * PERIOD) en_quiet = 1'b0;
    end

    initial begin
        #1 en[2] = 1'b1;
        repeat (READY_EDGES) @(posedge clk_seq);
        #1 must_be_known[2] = 1'b1;
        #(5 * PERIOD) en[2] = 1'b0;
        #(3 * PERIOD) en[2] = 1'b1;
    end

    initial begin
        #1 en[3] = 1'b1;
        repeat (5) @(posedge clk_seq);
        #3 en[3] = 1'b0;
        must_be_known[3] = 1'b1;
        #(2 * PERIOD) en[3] = 1'b1;
    end

    initial begin
        #1 en[4] = 1'b1;
        #(4 * PERIOD + 3) en[4] = 1'b0;
        must_be_known[4] = 1'b1;
    end

    initial begin
        #(60 * PERIOD);
        $display("reset_samples = %0d", samples);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

endmodule
