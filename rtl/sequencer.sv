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

    // The two synchroniser flops sit below the stages in one register, so every edge of a wake-up adds exactly
    // one 1 to a row of 1s that grows from bit 0.
    logic [LENGTH+1:0] chain;
    logic [LENGTH-1:0] stage;
    logic filled_from_bottom;

    assign stage = chain[LENGTH+1:2];

    // STATE CHECK
    // The sequence only passes through states with no 1 above a 0. Any other state, which only a power-up
    // with en high can leave, holds every output off and is cleared at the next edge, so the wake-up then
    // starts from its beginning with its full timing. A power-up into a state of the sequence can't be told
    // from a wake-up that reached it, and carries on from there.
    assign filled_from_bottom = ~|(chain[LENGTH+1:1] & ~chain[LENGTH:0]);

    // SEQUENCE
    // The first synchroniser flop samples en directly and feeds only the second one and the state check, in
    // which it can't change the result while every flop above it is still 0.
    always_ff @(posedge clk_seq or negedge en) begin
        if (!en) chain <= '0;
        else if (filled_from_bottom) chain <= {chain[LENGTH:0], en};
        else chain <= {{LENGTH + 1{1'b0}}, en};
    end

    // DECODE
    assign bias_en = filled_from_bottom & stage[0];
    assign lo_en = filled_from_bottom & stage[0];
    assign div_rst = ~(filled_from_bottom & stage[RELEASE_STAGES]);
    assign sw_en = filled_from_bottom & stage[SWITCH_STAGE];
    assign ready = filled_from_bottom & stage[LENGTH-1];

endmodule
