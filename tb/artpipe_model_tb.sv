// Self-checking bench for the stage model and the correction logic, with ideal stages and offset comparators.
`timescale 1ns / 1ps

module artpipe_model_tb;

    localparam real PERIOD = 33.333;
    localparam real WINDOW = 15.0;
    localparam real TAU = 0.001;
    localparam real VREF = 0.5;
    localparam real LSB = 1.0 / 256;
    localparam real OFFSET = 0.1;       // largest comparator offset (V)
    localparam int LATENCY = 5;
    localparam int LEAD_CYCLES = 2;     // cycles in reset ahead of the first sample
    localparam int STAGES = 6;
    localparam int RANDOM_SAMPLES = 3000;
    localparam int RAMP_PER_CODE = 16;
    localparam int RAMP_OVERDRIVE = 4;  // codes past each end
    localparam int FULL_SCALE_ROUNDS = 8;
    localparam int OFFSET_BLOCK = 64;   // samples between offset draws
    localparam int RESET_AT = 1500;
    localparam int RESET_CYCLES = 4;

    logic clk;
    logic rst_n;
    real vd = 0.0;
    wire [7:0] code;
    wire valid;

    artpipe_model_pipeline pipeline (.clk, .rst_n, .vd, .code, .valid);

    int seed = 11;

    function automatic real uniform();
        return real'($random(seed) & 24'hffffff) / 16777216.0;
    endfunction

    function automatic int ideal_code(input real v);
        int ideal;
        ideal = int'($floor(v / LSB)) + 128;
        return ideal < 0 ? 0 : (ideal > 255 ? 255 : ideal);
    endfunction

    function automatic bit near_transition(input real v);
        return ideal_code(v - 1.0e-6) != ideal_code(v + 1.0e-6);
    endfunction

    // STAGES
    // Ideal capacitors, op-amps and flash. Offsets are redrawn every OFFSET_BLOCK samples,
    // which the redundancy must absorb even while a sample is in the pipeline.
    task automatic setup();
        for (int k = 1; k <= STAGES; k++) begin
            pipeline.configure_stage(k, 1.0, VREF, TAU, WINDOW, 0.0, k);
            pipeline.add_stage_point(k, -1.0, -1.0);
            pipeline.add_stage_point(k, -0.5, -0.5);
            pipeline.add_stage_point(k, 0.0, 0.0);
            pipeline.add_stage_point(k, 0.5, 0.5);
            pipeline.add_stage_point(k, 1.0, 1.0);
        end
        pipeline.set_flash_thresholds(-VREF / 2, 0.0, VREF / 2);
        draw_offsets();
    endtask

    task automatic draw_offsets();
        real high;
        real low;
        for (int k = 1; k <= STAGES; k++) begin
            high = VREF / 4 + (2.0 * uniform() - 1.0) * OFFSET;
            low = -VREF / 4 + (2.0 * uniform() - 1.0) * OFFSET;
            pipeline.set_stage_thresholds(k, high, low);
        end
    endtask

    // STIMULUS
    real stimulus [$];

    // ends of full scale, either side and beyond
    real full_scale [14] = '{-0.5, 0.5, -0.5 + LSB / 2, 0.5 - LSB / 2, -0.5 - LSB / 2, 0.5 + LSB / 2,
                             -0.51, 0.51, -0.6, 0.6, -0.75, 0.75, -1.0, 1.0};

    task automatic build_stimulus();
        real v;

        repeat (RANDOM_SAMPLES) begin
            do v = (2.0 * uniform() - 1.0) * 0.55;
            while (near_transition(v));
            stimulus.push_back(v);
        end

        for (int step = 0; step < (256 + 2 * RAMP_OVERDRIVE) * RAMP_PER_CODE; step++)
            stimulus.push_back((-128 - RAMP_OVERDRIVE + (step + 0.5) / RAMP_PER_CODE) * LSB);

        repeat (FULL_SCALE_ROUNDS)
            foreach (full_scale[i]) stimulus.push_back(full_scale[i]);

        foreach (stimulus[n])
            if (near_transition(stimulus[n]))
                $fatal(1, "sample %0d at %.9f V lies within 1 uV of a code transition", n, stimulus[n]);
    endtask

    // CLOCK AND CHECK
    // clk falls at the sampling instant. The code read 1 ns after the rising edge belongs to
    // the sample LATENCY - 1 cycles back, and is checked only while valid is high.
    int checked = 0;
    int failures = 0;
    int skipped = 0;

    task automatic cycle(input int n, input real value);
        int sample;
        #((n + LEAD_CYCLES + 0.5) * PERIOD - $realtime);
        vd = value;
        clk = 1'b0;
        #(PERIOD / 2);
        clk = 1'b1;
        #1.0;
        sample = n - (LATENCY - 1);
        if (sample >= 0 && sample < stimulus.size()) begin
            if (valid !== 1'b1) begin
                skipped++;
            end else begin
                checked++;
                if (code !== 8'(ideal_code(stimulus[sample]))) begin
                    failures++;
                    if (failures <= 10)
                        $display("mismatch: sample %0d at %.6f V code %0d expected %0d",
                                 sample, stimulus[sample], code, ideal_code(stimulus[sample]));
                end
            end
        end
    endtask

    initial begin
        build_stimulus();
        setup();

        rst_n = 1'b0;
        clk = 1'b1;
        for (int n = -LEAD_CYCLES; n < 0; n++) cycle(n, 0.0);
        rst_n = 1'b1;

        for (int n = 0; n < stimulus.size() + LATENCY - 1; n++) begin
            if (n % OFFSET_BLOCK == 0) draw_offsets();
            if (n == RESET_AT) rst_n = 1'b0;
            if (n == RESET_AT + RESET_CYCLES) rst_n = 1'b1;
            cycle(n, n < stimulus.size() ? stimulus[n] : 0.0);
        end

        // A reset that valid did not follow, or checking that did not resume, counts as failures.
        if (skipped < RESET_CYCLES || skipped > RESET_CYCLES + LATENCY - 1) begin
            $display("%0d codes were read with valid low around a reset of %0d cycles", skipped, RESET_CYCLES);
            failures += stimulus.size();
        end
        $display("checked = %0d", checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
