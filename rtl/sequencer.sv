// Wake-up sequencer that releases bias, the LO divider, the switches and ready in order.
`timescale 1ns / 1ps

module sequencer #(
    parameter int RELEASE_STAGES = 5,  // bias and vcm settling, 100 ns at 50 MHz
    parameter int READY_STAGES = 7     // IF settling after sw_en, 140 ns at 50 MHz
) (
    input  logic clk_seq,
    input  logic en,
    output logic bias_en,
    output logic lo_en,
    output logic div_rst,
    output logic sw_en,
    output logic ready
);

    localparam int SWITCH_STAGE = RELEASE_STAGES + 1;
    localparam int LENGTH = SWITCH_STAGE + READY_STAGES + 1;

    logic [1:0] sync;
    logic [LENGTH-1:0] stage;

    // SYNCHRONISER
    always_ff @(posedge clk_seq or negedge en) begin
        if (!en) sync <= '0;
        else sync <= {sync[0], en};
    end

    // SEQUENCE
    always_ff @(posedge clk_seq or negedge en) begin
        if (!en) stage <= '0;
        else stage <= {stage[LENGTH-2:0], sync[1]};
    end

    // DECODE
    // Each output is the AND of every stage up to its own, so a corrupted power-up
    // state cannot raise sw_en or ready before the ones from sync[1] reach them.
    assign bias_en = stage[0];
    assign lo_en = stage[0];
    assign div_rst = ~&stage[RELEASE_STAGES:0];
    assign sw_en = &stage[SWITCH_STAGE:0];
    assign ready = &stage[LENGTH-1:0];

endmodule
