// Real-number model of the MASH 1-1 modulator and its combiner, one clock a step.

`timescale 1ns / 1ps

module modulator_model;

    localparam real PI = 3.14159265358979;
    localparam real PERIOD = 390.625;       // ns, 2.56 MHz

    // RUN
    int  clocks = 65536;                    // recorded clocks
    int  lead_clocks = 512;                 // run before the record starts
    real amplitude = 0.5;                   // sine, of full scale
    real level = 0.0;                       // DC input, of full scale
    int  cycles = 67;                       // sine periods in the record
    string record = "record.txt";
    int unsigned seed = 0;                  // noise seed

    // STAGE 1
    real a1 = 0.25;                         // Cs1/Ci1 on the input
    real b1 = 0.25;                         // Cs1/Ci1 on the DAC
    real gain1 = 0;                         // OTA1 DC gain, 0 for none
    real settling1 = 0;                     // fraction of each transfer left at the end of p2
    real offset1 = 0;                       // OTA1 input offset, of full scale
    real threshold1 = 0;                    // comparator offset, of full scale
    real noise1 = 0;                        // kT/C at the input per clock, rms
    real amplifier1 = 0;                    // OTA1 white input noise per clock, rms
    real flicker1 = 0;                      // 1/f input noise, K of K/f in full scale^2

    // STAGE 2
    real a2 = 0.5;                          // Cs2/Ci2
    real d2 = 0.125;                        // Cd2/Ci2, nominally a2*b1
    real b2 = 0.25;                         // Cr2/Ci2
    real gain2 = 0;
    real settling2 = 0;
    real offset2 = 0;
    real threshold2 = 0;
    real noise2 = 0;                        // white noise at the x1 sampling, rms

    // COMBINER
    real factor = 2;                        // digital weight of the stage-2 difference

    // STATE
    real x1 = 0, x2 = 0;
    real u;
    int  v1, v2, v1_last, v2_last, y;
    real pole1, pole2, transfer1, transfer2;
    bit  primed = 0;

    // GAUSSIAN NOISE
    // xorshift32 from fixed constants and Box-Muller, so every simulator draws the same sequence.
    // Each pair of uniforms gives two draws, the second kept for the next call of its source.
    localparam int WHITE1 = 0, KTC2 = 1, FLICKER = 2;
    int unsigned seeds [3] = '{32'd20261224, 32'd19937, 32'd48271};
    real spare [3];
    bit  spare_ready [3] = '{0, 0, 0};

    // The murmur3 finalizer spreads a small seed over all 32 bits before it is mixed into
    // each source's constant.
    function automatic int unsigned scrambled(int unsigned value);
        value ^= value >> 16;
        value *= 32'h85ebca6b;
        value ^= value >> 13;
        value *= 32'hc2b2ae35;
        value ^= value >> 16;
        return value;
    endfunction

    function automatic real uniform(int source);
        seeds[source] ^= seeds[source] << 13;
        seeds[source] ^= seeds[source] >> 17;
        seeds[source] ^= seeds[source] << 5;
        return (real'(seeds[source]) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian(int source);
        real radius, angle;
        if (spare_ready[source]) begin
            spare_ready[source] = 0;
            return spare[source];
        end
        radius = $sqrt(-2.0 * $ln(uniform(source)));
        angle = 2.0 * PI * uniform(source);
        spare[source] = radius * $sin(angle);
        spare_ready[source] = 1;
        return radius * $cos(angle);
    endfunction

    // FLICKER NOISE
    // One first-order section a decade from 10 Hz to 1 MHz, each with variance K ln 10, sums
    // to K/f between the first and last corner. Each section starts from a draw of its settled
    // variance, because the 10 Hz section takes some 40,000 clocks to build up from zero.
    localparam int SECTIONS = 6;
    real flicker_state [SECTIONS];
    real flicker_pole [SECTIONS];
    real flicker_spread [SECTIONS];

    // Both draws of each Box-Muller pair are used here in line, because a call of gaussian()
    // for every draw makes the whole run half again as slow.
    function automatic real flicker_step();
        real total = 0, radius, angle;
        for (int k = 0; k < SECTIONS; k += 2) begin
            radius = $sqrt(-2.0 * $ln(uniform(FLICKER)));
            angle = 2.0 * PI * uniform(FLICKER);
            flicker_state[k] = flicker_pole[k] * flicker_state[k]
                               + flicker_spread[k] * radius * $cos(angle);
            flicker_state[k + 1] = flicker_pole[k + 1] * flicker_state[k + 1]
                                   + flicker_spread[k + 1] * radius * $sin(angle);
            total += flicker_state[k] + flicker_state[k + 1];
        end
        return total;
    endfunction

    // FINITE GAIN
    // With A the DC gain and C the capacitance switched onto the virtual ground over Ci,
    // charge conservation gives x[n+1] = p x[n] + g (charge in), p = (1 + 1/A)/(1 + (1 + C)/A)
    // and g = 1/(1 + (1 + C)/A).
    function automatic real pole(real gain, real switched);
        return gain == 0 ? 1.0 : (1.0 + 1.0 / gain) / (1.0 + (1.0 + switched) / gain);
    endfunction

    function automatic real transfer(real gain, real switched, real settling);
        return (gain == 0 ? 1.0 : 1.0 / (1.0 + (1.0 + switched) / gain)) * (1.0 - settling);
    endfunction

    initial begin
        int file;
        real flicker, white1;

        void'($value$plusargs("clocks=%d", clocks));
        void'($value$plusargs("lead_clocks=%d", lead_clocks));
        void'($value$plusargs("amplitude=%g", amplitude));
        void'($value$plusargs("level=%g", level));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("record=%s", record));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("a1=%g", a1));
        void'($value$plusargs("b1=%g", b1));
        void'($value$plusargs("gain1=%g", gain1));
        void'($value$plusargs("settling1=%g", settling1));
        void'($value$plusargs("offset1=%g", offset1));
        void'($value$plusargs("threshold1=%g", threshold1));
        void'($value$plusargs("noise1=%g", noise1));
        void'($value$plusargs("amplifier1=%g", amplifier1));
        void'($value$plusargs("flicker1=%g", flicker1));
        void'($value$plusargs("a2=%g", a2));
        void'($value$plusargs("d2=%g", d2));
        void'($value$plusargs("b2=%g", b2));
        void'($value$plusargs("gain2=%g", gain2));
        void'($value$plusargs("settling2=%g", settling2));
        void'($value$plusargs("offset2=%g", offset2));
        void'($value$plusargs("threshold2=%g", threshold2));
        void'($value$plusargs("noise2=%g", noise2));
        void'($value$plusargs("factor=%g", factor));

        pole1 = pole(gain1, a1);
        transfer1 = transfer(gain1, a1, settling1);
        pole2 = pole(gain2, a2 + d2 + b2);
        transfer2 = transfer(gain2, a2 + d2 + b2, settling2);
        white1 = $sqrt(noise1 ** 2 + amplifier1 ** 2);

        for (int k = 0; k < 3; k++) begin
            seeds[k] ^= scrambled(seed);
            if (seeds[k] == 0) $fatal(1, "seed %0d leaves noise source %0d at zero", seed, k);
        end
        for (int k = 0; k < SECTIONS; k++) begin
            flicker_pole[k] = $exp(-2.0 * PI * 10.0 * 10.0 ** k * PERIOD * 1e-9);
            flicker_spread[k] = $sqrt(flicker1 * $ln(10.0) * (1.0 - flicker_pole[k] ** 2));
            flicker_state[k] = flicker1 == 0 ? 0 : $sqrt(flicker1 * $ln(10.0)) * gaussian(FLICKER);
        end

        file = $fopen(record, "w");
        if (file == 0) $fatal(1, "cannot write %s", record);
        $fdisplay(file, "clock u x1 x2 v1 v2 y");

        for (int n = -lead_clocks; n < clocks; n++) begin
            u = level + amplitude * $sin(2.0 * PI * cycles * n / clocks);

            // QUANTIZERS, AT THE START OF P1
            v1 = x1 > threshold1 ? 1 : -1;
            v2 = x2 > threshold2 ? 1 : -1;

            // COMBINER, AT THE FALL OF CLK
            // The first clock has no stored samples and uses the new ones in their place.
            if (!primed) begin
                v1_last = v1;
                v2_last = v2;
                primed = 1;
            end
            y = v1_last + int'(factor) * (v2 - v2_last);
            v1_last = v1;
            v2_last = v2;
            if (n >= 0)
                $fdisplay(file, "%0d %.9g %.9g %.9g %0d %0d %0d", n, u, x1, x2, v1, v2, y);

            // INTEGRATORS, AT THE END OF P2
            // Stage 2 samples x1 before stage 1 moves it, so both use this clock's x1.
            flicker = flicker1 == 0 ? 0 : flicker_step();
            x2 = pole2 * x2 + transfer2 * (a2 * (x1 + noise2 * gaussian(KTC2))
                                           - d2 * v1 - b2 * v2 + (a2 + d2) * offset2);
            x1 = pole1 * x1 + transfer1 * (a1 * (u + offset1 + flicker + white1 * gaussian(WHITE1))
                                           - b1 * v1);
        end
        $fclose(file);
        $finish;
    end

endmodule
