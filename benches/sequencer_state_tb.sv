`timescale 1ps / 1ps

module sequencer_state_tb;

    localparam longint PERIOD = 50_000;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic hold;
    logic ready;

    sequencer dut (
        .clk(clk),
        .en(en),
        .hold(hold),
        .ready(ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // every signal of the sequencer, awake and long past ready
    initial begin
        $dumpfile("sequencer_state.vcd");
        #(2 * PERIOD + 10_000);
        en = 1'b1;
        #(200 * PERIOD);
        $dumpvars(1, dut);
        #1;
        $finish;
    end

endmodule
