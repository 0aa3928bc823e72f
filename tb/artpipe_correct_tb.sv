// Self-checking bench for the correction logic, driven by ideal stage decisions with offsets.
`timescale 1ns / 1ps

module artpipe_correct_tb;

    localparam real PERIOD = 33.333;
    localparam real VREF = 0.5;
    localparam real LSB = 1.0 / 256;
    localparam int SAMPLES = 400;
    localparam int LATENCY = 5;

    logic clk = 1'b1;
    logic rst_n = 1'b0;
    logic [14:0] d = '0;
    logic [7:0] code;
    logic valid;

    artpipe_correct dut (.clk(clk), .rst_n(rst_n), .d(d), .code(code), .valid(valid));

    // DECISIONS OF ONE SAMPLE
    // Comparator offsets of up to 100 mV are drawn per sample; the redundancy must absorb
    // them exactly, so every code is compared for equality with the ideal one.
    logic [11:0] stage_bits [SAMPLES + 8];  // {hi6, lo6, ..., hi1, lo1}
    logic [2:0] flash_bits [SAMPLES + 8];
    int expected [SAMPLES + 8];
    int seed = 7;

    task automatic uniform(output real value);
        value = real'($random(seed) & 24'hffffff) / 16777216.0;
    endtask

    task automatic convert(input real vd, input int n);
        real x;
        real offset;
        int ideal;
        x = vd / VREF;
        for (int k = 0; k < 6; k++) begin
            uniform(offset);
            offset = (offset - 0.5) * 0.4;
            if (x > 0.25 + offset) begin
                stage_bits[n][2*k +: 2] = 2'b10;
                x = 2 * x - 1;
            end else if (x < -0.25 + offset) begin
                stage_bits[n][2*k +: 2] = 2'b01;
                x = 2 * x + 1;
            end else begin
                stage_bits[n][2*k +: 2] = 2'b00;
                x = 2 * x;
            end
        end
        flash_bits[n] = {x > 0.5, x > 0.0, x > -0.5};
        ideal = $floor(vd / LSB) + 128;
        expected[n] = ideal < 0 ? 0 : (ideal > 255 ? 255 : ideal);
    endtask

    // CLOCK AND SAMPLES
    // The sampling instant is the falling edge of clk. Odd stages and the flash hold their
    // bits from 1 ns after a falling edge to 0.4 ns after the next rising edge, even stages
    // from 1 ns after a rising edge to 0.4 ns after the next falling edge, and read as
    // reset (both low) otherwise.
    always #(PERIOD / 2) clk = ~clk;

    int sample_count = 0;
    int failures = 0;
    int checked = 0;

    initial begin
        for (int n = 0; n < SAMPLES + 8; n++) begin
            real vd;
            uniform(vd);
            vd = (vd - 0.5) * 1.1;
            convert(vd, n);
        end
        #(3 * PERIOD) rst_n = 1'b1;
    end

    always @(negedge clk) begin
        int n;
        n = sample_count;
        sample_count <= sample_count + 1;
        #0.4;
        for (int k = 1; k < 6; k += 2) d[2*k +: 2] = 2'b00;
        #0.6;
        for (int k = 0; k < 6; k += 2)
            if (n - k / 2 >= 0) d[2*k +: 2] = stage_bits[n - k / 2][2*k +: 2];
        if (n - 3 >= 0) d[14:12] = flash_bits[n - 3];
    end

    always @(posedge clk) begin
        int n;
        n = sample_count - 1;
        #0.4;
        for (int k = 0; k < 6; k += 2) d[2*k +: 2] = 2'b00;
        d[14:12] = 3'b000;
        #0.6;
        for (int k = 1; k < 6; k += 2)
            if (n - k / 2 >= 0) d[2*k +: 2] = stage_bits[n - k / 2][2*k +: 2];
    end

    // CHECK
    always @(posedge clk) begin
        int n;
        #1;
        n = sample_count - LATENCY;
        if (valid && n >= 0 && n < SAMPLES) begin
            checked++;
            if (code !== 8'(expected[n])) begin
                failures++;
                if (failures <= 10)
                    $display("mismatch: sample %0d code %0d expected %0d", n, code, expected[n]);
            end
        end
    end

    initial begin
        #((SAMPLES + 12) * PERIOD);
        if (checked < SAMPLES - 8) begin
            $display("only %0d codes were checked", checked);
            failures = failures + SAMPLES;
        end
        $display("checked = %0d", checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
