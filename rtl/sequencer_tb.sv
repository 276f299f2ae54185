`timescale 1ps / 1ps

module sequencer_tb;

    localparam longint PERIOD = 50_000;
    localparam longint FIRST_RISE = PERIOD / 2;
    localparam longint CHECK_DELAY = 7;
    localparam int SYNC_EDGES = 2;
    localparam int RELEASE_EDGE = SYNC_EDGES + 60;
    localparam int READY_EDGE = RELEASE_EDGE + 30;
    localparam int RANDOM_STEPS = 3000;

    // An en rise this close to a rising clock edge may be taken by the synchroniser at that edge or at
    // the next one. The model then accepts either start, but the same one for the whole wake.
    localparam longint APERTURE = 100;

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

    // reference model
    logic model_en = 1'b0;
    longint rise_time = 0;
    longint fall_time = 0;
    longint last_change = -PERIOD;
    bit early_alive = 1'b1;
    bit late_alive = 1'b1;
    int failures = 0;
    int checks = 0;

    function automatic longint edges_until(longint t);
        return t < FIRST_RISE ? 0 : (t - FIRST_RISE) / PERIOD + 1;
    endfunction

    function automatic logic [1:0] expected(longint edges);
        return {edges < RELEASE_EDGE, edges >= READY_EDGE};
    endfunction

    task automatic fail(string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t ps: %s", $time, message);
    endtask

    task automatic check_outputs(string where);
        logic [1:0] seen;
        logic [1:0] early;
        logic [1:0] late;
        bit early_match;
        bit late_match;

        checks++;
        seen = {hold, ready};
        if (!model_en) begin
            if (seen !== 2'b10)
                fail($sformatf("%s, asleep: hold=%b ready=%b", where, hold, ready));
        end else begin
            early = expected(edges_until($time) - edges_until(rise_time - APERTURE - 1));
            late = expected(edges_until($time) - edges_until(rise_time + APERTURE));
            early_match = seen === early;
            late_match = seen === late;
            early_alive &= early_match;
            late_alive &= late_match;
            if (!early_alive && !late_alive) begin
                fail($sformatf("%s, en rose at %0t ps: hold=%b ready=%b, expected %b or %b",
                               where, rise_time, hold, ready, early, late));
                early_alive = 1'b1;
                late_alive = 1'b1;
            end
        end
    endtask

    // outputs in the middle of every cycle, and right after each fall of en
    // Checks sit 7 ps after their event, off every grid that the stimulus uses, so that no check
    // races an edge of en.
    always @(negedge clk) begin
        #CHECK_DELAY;
        check_outputs("cycle check");
    end

    always @(negedge en) begin
        #CHECK_DELAY;
        check_outputs("after en fell");
    end

    // gated clock and flops
    longint last_gated_rise = -1;

    always @(posedge dut.gated_clk) begin
        last_gated_rise = $time;
        if ($time % PERIOD != FIRST_RISE)
            fail("gated clock rose away from a clock edge");
        if (!model_en && $time != fall_time)
            fail("gated clock rose while asleep");
        if (ready === 1'b1)
            fail("gated clock rose with ready set");
    end

    always @(negedge dut.gated_clk)
        if ($time % PERIOD != 0)
            fail("gated clock fell away from a clock edge");

    always @(dut.count or dut.en_sync or hold or ready)
        if ($time != last_gated_rise && $time != fall_time)
            fail("a flop changed without a gated clock edge or a fall of en");

    // stimulus
    task automatic drive_en(logic level);
        if ($time % PERIOD == CHECK_DELAY || $time - last_change <= CHECK_DELAY)
            $fatal(1, "en edge at %0t ps collides with a check", $time);
        last_change = $time;
        if (level) begin
            rise_time = $time;
            early_alive = 1'b1;
            late_alive = 1'b1;
        end else begin
            fall_time = $time;
        end
        model_en = level;
        en = level;
    endtask

    task automatic wait_until(longint t);
        if (t > $time)
            #(t - $time);
    endtask

    function automatic longint next_cycle();
        return ($time / PERIOD + 1) * PERIOD;
    endfunction

    function automatic longint edge_time(longint rise, int edge_number);
        return (edges_until(rise) + edge_number - 1) * PERIOD + FIRST_RISE;
    endfunction

    // An offset that lands before en rose gives a 250 ps pulse.
    task automatic wait_for_edge(int edge_number, longint offset);
        wait_until(edge_time(rise_time, edge_number) + offset);
        if ($time - last_change < 250)
            #250;
    endtask

    task automatic wake_at(longint phase, int cycles);
        wait_until(next_cycle() + phase);
        drive_en(1'b1);
        #(cycles * PERIOD);
    endtask

    task automatic sleep_at(longint phase, int cycles);
        wait_until(next_cycle() + phase);
        drive_en(1'b0);
        #(cycles * PERIOD);
    endtask

    longint phases[$];
    longint offsets[$];
    int widths[$] = '{250, 1_000, 10_000, 24_750, 25_000, 25_250, 49_750};
    int near_edges[$] = '{1, 10, 50, 100, 150};
    int fall_edges[$] = '{1, 2, 3, 30, 61, 62, 63, 91, 92, 93};
    int pulse_edges[$] = '{1, 30, 62, 92, 100};
    int seed = 1;
    int choice;
    longint interval;

    initial begin
        for (longint phase = 0; phase < PERIOD; phase += 250)
            phases.push_back(phase);
        foreach (near_edges[i]) begin
            phases.push_back(FIRST_RISE - near_edges[i]);
            phases.push_back(FIRST_RISE + near_edges[i]);
        end
        for (longint offset = -FIRST_RISE; offset < FIRST_RISE; offset += 2_500)
            offsets.push_back(offset);
        foreach (near_edges[i]) begin
            offsets.push_back(-near_edges[i]);
            offsets.push_back(near_edges[i]);
        end

        // power-up asleep
        #CHECK_DELAY;
        check_outputs("power-up");
        #(10 * PERIOD);

        // wake and sleep at every phase of the clock
        foreach (phases[i]) begin
            wake_at(phases[i], READY_EDGE + 8);
            sleep_at(phases[(i * 37) % phases.size()], 3);
        end

        // en falls around each edge of the count and after ready
        foreach (fall_edges[k])
            foreach (offsets[i]) begin
                wait_until(next_cycle() + 10_000);
                drive_en(1'b1);
                wait_for_edge(fall_edges[k], offsets[i]);
                drive_en(1'b0);
                #(2 * PERIOD);
                wake_at(phases[i], READY_EDGE + 2);
                sleep_at(0, 2);
            end

        // low pulses shorter than a period, during the count and after ready
        foreach (widths[w])
            foreach (offsets[i])
                foreach (pulse_edges[k]) begin
                    wait_until(next_cycle() + 5_000);
                    drive_en(1'b1);
                    wait_for_edge(pulse_edges[k], offsets[i]);
                    drive_en(1'b0);
                    #(widths[w]);
                    drive_en(1'b1);
                    #((READY_EDGE + 2) * PERIOD);
                    sleep_at(0, 2);
                end

        // high pulses shorter than a period while asleep, each followed by a whole wake
        foreach (widths[w])
            for (int i = 0; i < phases.size(); i += 7) begin
                wait_until(next_cycle() + phases[i]);
                drive_en(1'b1);
                #(widths[w]);
                drive_en(1'b0);
                #(2 * PERIOD);
                wake_at(35_000, READY_EDGE + 2);
                sleep_at(0, 2);
            end

        // en toggled at random on a 50 ps grid, with fixed seed
        repeat (RANDOM_STEPS) begin
            choice = $unsigned($random(seed)) % 10;
            if (choice < 4)
                interval = 1 + $unsigned($random(seed)) % 1_200;
            else if (choice < 7)
                interval = 1 + $unsigned($random(seed)) % (100 * PERIOD / 50);
            else
                interval = (READY_EDGE + 1) * PERIOD / 50 + $unsigned($random(seed)) % (10 * PERIOD / 50);
            #(interval * 50);
            drive_en(!model_en);
        end
        sleep_at(0, 3);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
