`timescale 1ps / 1ps

module sequencer_reset_tb;

    localparam longint PERIOD = 50_000;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic hold;
    logic ready;
    int unknowns = 0;
    int checks = 0;

    sequencer dut (
        .clk(clk),
        .en(en),
        .hold(hold),
        .ready(ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Each output is checked alone, because Icarus 13 finds every concatenation of variables unknown.
    task automatic check_output(string name, logic value);
        checks++;
        if ($isunknown(value)) begin
            unknowns++;
            if (unknowns <= 10)
                $display("%s unknown at %0t ps", name, $time);
        end
    endtask

    task automatic check();
        check_output("hold", hold);
        check_output("ready", ready);
    endtask

    // every output just after power-up and after each clock edge
    initial begin
        #1;
        check();
    end

    always @(clk) begin
        #1;
        check();
    end

    // asleep from power-up, then two wakes
    initial begin
        #(20 * PERIOD + 10_000);
        en = 1'b1;
        #(120 * PERIOD);
        en = 1'b0;
        #(5 * PERIOD);
        en = 1'b1;
        #(120 * PERIOD);
        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
