// Cycle-level reference of the wake-up sequence, counted in clk_seq edges since en rose.
`timescale 1ns / 1ps

module sequencer_model #(
    parameter int RELEASE_STAGES = 5,
    parameter int READY_STAGES = 7
) (
    input  logic clk_seq,
    input  logic en,
    output logic bias_en,
    output logic lo_en,
    output logic div_rst,
    output logic sw_en,
    output logic ready,
    output logic [4:0] known  // per output, bias_en first; low where any value is legal
);

    // EDGES TO EACH OUTPUT
    // en crosses two synchroniser flops, then one more edge raises bias_en.
    localparam int BIAS_EDGES = 3;
    localparam int RELEASE_EDGES = BIAS_EDGES + RELEASE_STAGES;
    localparam int SWITCH_EDGES = RELEASE_EDGES + 1;
    localparam int READY_EDGES = SWITCH_EDGES + READY_STAGES;

    int edges = 0;       // rising edges with en high since the last clear, saturating
    bit cleared = 1'b0;  // the state before the counted edges is known

    // COUNT
    always @(posedge clk_seq or negedge en) begin
        if (en === 1'b0) begin
            edges = 0;
            cleared = 1'b1;
        end else if (en === 1'b1) begin
            if (edges < READY_EDGES) edges = edges + 1;
        end else begin
            edges = 0;
            cleared = 1'b0;
        end
    end

    // OUTPUTS
    assign bias_en = edges >= BIAS_EDGES;
    assign lo_en = edges >= BIAS_EDGES;
    assign div_rst = edges < RELEASE_EDGES;
    assign sw_en = edges >= SWITCH_EDGES;
    assign ready = edges >= READY_EDGES;

    assign known = cleared ? 5'b11111 : {edges >= BIAS_EDGES, edges >= BIAS_EDGES, edges >= RELEASE_EDGES,
                                         edges >= SWITCH_EDGES, edges >= READY_EDGES};

endmodule
