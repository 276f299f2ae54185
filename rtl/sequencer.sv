`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic en,
    output logic hold,
    output logic ready
);

    localparam int RELEASE_CYCLES = 60;
    localparam int READY_CYCLES = 30;
    localparam int RELEASE_COUNT = RELEASE_CYCLES - 1;
    localparam int READY_COUNT = RELEASE_CYCLES + READY_CYCLES - 1;

    logic       gate_open;
    logic       gated_clk;
    logic [1:0] en_sync;
    logic [6:0] count;
    logic       awake;

    // The flops reset from a copy of en made by always_comb, which runs once
    // at time zero. A part that starts asleep then resets in Icarus, which
    // sees no edge on an input that is low from the start.
    always_comb awake = en;

    // clock gate at the root
    // The gate also closes once ready is set, so that no flop toggles while
    // the channel is measuring. Only a fall of en reopens it.
    always_latch begin
        if (!clk)
            gate_open = en && !ready;
    end

    assign gated_clk = clk && gate_open;

    // en synchroniser
    always_ff @(posedge gated_clk or negedge awake) begin
        if (!awake)
            en_sync <= 2'b00;
        else
            en_sync <= {en_sync[0], 1'b1};
    end

    // release and ready count
    always_ff @(posedge gated_clk or negedge awake) begin
        if (!awake) begin
            count <= '0;
            hold  <= 1'b1;
            ready <= 1'b0;
        end else if (en_sync[1]) begin
            if (!ready)
                count <= count + 7'd1;
            if (count == RELEASE_COUNT[6:0])
                hold <= 1'b0;
            if (count == READY_COUNT[6:0])
                ready <= 1'b1;
        end
    end

endmodule
