// Clock count of the co-simulated combiner, printed into the ngspice log every 32 falls.

`timescale 1ns / 1ps

module combiner_progress;

    localparam int EVERY = 32;

    int   falls = 0;
    logic clock_high = 1'b0;

    // The clock starts low, so its step from x at time 0 is not counted as a fall.
    always @(combiner_cosim.pins_in[3]) begin
        if (clock_high && combiner_cosim.pins_in[3] === 1'b0) begin
            falls = falls + 1;
            if (falls % EVERY == 0)
                $display("combiner: clock %0d", falls);
        end
        clock_high = combiner_cosim.pins_in[3] === 1'b1;
    end

endmodule
