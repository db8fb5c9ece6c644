// Self-checking testbench of the combiner against its difference equation.

`timescale 1ns / 1ps

module combiner_tb;

    localparam int CLOCKS = 4000;
    localparam real PERIOD = 390.625;

    logic clk = 1'b1;
    logic rst_n = 1'b1;
    logic v1 = 1'b0;
    logic v2 = 1'b0;
    logic signed [3:0] y;

    int failures = 0;
    int unknown_outputs = 0;
    int seed = 20261223;

    combiner dut (.clk(clk), .rst_n(rst_n), .v1(v1), .v2(v2), .y(y));

    always #(PERIOD / 2) clk = ~clk;

    // UNKNOWN OUTPUTS
    // Checked at every change and every clock edge once reset has been asserted.
    bit reset_seen = 0;
    always @(y or posedge clk or negedge clk)
        if (reset_seen && $isunknown(y)) unknown_outputs++;

    // REFERENCE MODEL
    function automatic int level(logic bit_value);
        return bit_value ? 1 : -1;
    endfunction

    int expected;
    int v1_last;
    int v2_last;
    bit primed;

    task automatic check(int want, string where);
        if (y !== 4'(want)) begin
            failures++;
            if (failures <= 5)
                $display("%s: y = %0d, expected %0d", where, y, want);
        end
    endtask

    // Quantizers fire just after the rising edge, and the combiner samples on the falling one.
    task automatic clock_in(logic v1_new, logic v2_new, string where);
        @(posedge clk);
        #5 v1 = v1_new; v2 = v2_new;

        @(negedge clk);
        if (!primed) begin
            v1_last = level(v1);
            v2_last = level(v2);
            primed = 1;
        end
        expected = v1_last + 2 * (level(v2) - v2_last);
        v1_last = level(v1);
        v2_last = level(v2);
        #5 check(expected, where);
    endtask

    // Asserted just after a falling edge and released in a low phase, so the next
    // falling edge is the first sample.
    task automatic reset_pulse(logic v1_held, logic v2_held, int clocks_held, string where);
        @(negedge clk);
        #(PERIOD / 8) rst_n = 1'b0;
        v1 = v1_held;
        v2 = v2_held;
        #1 check(1, where);
        repeat (clocks_held) begin
            @(negedge clk);
            #(PERIOD / 8 + 1) check(1, where);
        end
        #(PERIOD / 8 - 1) rst_n = 1'b1;
        primed = 0;
    endtask

    logic [1:0] pair;
    logic [1:0] walk [4] = '{2'b01, 2'b11, 2'b10, 2'b00};   // one bit at a time, v2 up and down
    string where;

    initial begin
        // Reset held over a few clocks with the inputs moving
        #1 rst_n = 1'b0;
        #1 reset_seen = 1;
        repeat (3) begin
            @(posedge clk);
            #5 v1 = $urandom(seed) % 2; v2 = $urandom % 2;
            #1 if (y !== 4'sd1) failures++;
        end
        // Released in the low phase, so the first sample is clock 0 below
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        primed = 0;

        // RANDOM RUN
        for (int clock = 0; clock < CLOCKS; clock++) begin
            $sformat(where, "clock %0d", clock);
            clock_in($urandom % 2, $urandom % 2, where);
        end

        // DIRECTED RESETS
        // Each (v1, v2) pair follows two resets in mid-run, one with the pair already on
        // the inputs and one with both inputs flipped and reset held over two clocks.
        // The pair is held for three clocks and then walked through the other three.
        for (int p = 0; p < 4; p++) begin
            for (int round = 0; round < 2; round++) begin
                pair = p;
                $sformat(where, "pair %b, reset %0d", pair, round);
                if (round == 0)
                    reset_pulse(pair[1], pair[0], 0, where);
                else
                    reset_pulse(!pair[1], !pair[0], 2, where);

                for (int clock = 0; clock < 3; clock++) begin
                    $sformat(where, "pair %b, reset %0d, clock %0d", pair, round, clock);
                    clock_in(pair[1], pair[0], where);
                end
                for (int step = 0; step < 4; step++) begin
                    $sformat(where, "pair %b, reset %0d, clock %0d", pair, round, step + 3);
                    clock_in(pair[1] ^ walk[step][1], pair[0] ^ walk[step][0], where);
                end
            end
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
