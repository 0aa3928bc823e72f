// Timed real-number model of the six 1.5-bit stages and the 2-bit flash, driving the correction RTL.
`timescale 1ns / 1ps

module artpipe_model_stage #(
    parameter bit ODD = 1'b1  // odd stages sample on the falling edge of clk
) (
    input  logic clk,
    input  real  vin,
    output real  vout,
    output logic hi,
    output logic lo
);

    localparam int MAX_POINTS = 101;

    real ratio;     // Cs / Cf
    real vref;
    real settling;  // 1 - exp(-window / tau)
    real noise;     // input-referred rms (V)
    int seed;
    real thi;
    real tlo;
    int points = 0;
    real table_x [MAX_POINTS];
    real table_y [MAX_POINTS];

    // SETUP
    task automatic configure(input real ratio_value, input real vref_value, input real tau_ns,
                             input real window_ns, input real noise_value, input int seed_value);
        ratio = ratio_value;
        vref = vref_value;
        settling = 1.0 - $exp(-window_ns / tau_ns);
        noise = noise_value;
        seed = seed_value;
        points = 0;
        hi = 1'b0;
        lo = 1'b0;
    endtask

    task automatic set_thresholds(input real high, input real low);
        if (high < low) $fatal(1, "%m: thi %g V lies below tlo %g V", high, low);
        thi = high;
        tlo = low;
    endtask

    task automatic add_point(input real x, input real y);
        if (points == MAX_POINTS) $fatal(1, "%m: more than %0d transfer points", MAX_POINTS);
        if (points > 0 && x <= table_x[points - 1])
            $fatal(1, "%m: transfer point %0d at %g V does not lie above the one before", points, x);
        table_x[points] = x;
        table_y[points] = y;
        points++;
    endtask

    // TRANSFER TABLE
    // Linear between points, and the end segments continue past the first and last point.
    function automatic real transfer(input real x);
        int low;
        int high;
        int middle;
        low = 0;
        high = points - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (x < table_x[middle]) high = middle;
            else low = middle;
        end
        return table_y[low]
            + (x - table_x[low]) * (table_y[high] - table_y[low]) / (table_x[high] - table_x[low]);
    endfunction

    // Odd stages amplify while clk is low, even stages while it is high.
    wire amplify = ODD ? !clk : clk;

    // SAMPLING INSTANT
    real v;
    real ideal;
    int decision;

    always @(posedge amplify) begin
        if (points < 2) $fatal(1, "%m sampled before its transfer table was loaded");
        v = vin;
        if (noise > 0.0) v += noise * $dist_normal(seed, 0, 1000000) / 1.0e6;  // unit normal in millionths

        if (v > thi) decision = 1;
        else if (v < tlo) decision = -1;
        else decision = 0;

        ideal = (1.0 + ratio) * v - decision * ratio * vref;

        // settling from the equalized output at 0
        vout <= transfer(ideal) * settling;
        hi <= #1.0 (decision == 1);
        lo <= #1.0 (decision == -1);
    end

    // END OF AMPLIFY
    // The next stage samples on this edge. It still reads the held residue, because vout
    // changes only in the nonblocking region.
    always @(negedge amplify) begin
        vout <= 0.0;
        hi <= #0.4 1'b0;
        lo <= #0.4 1'b0;
    end

endmodule


module artpipe_model_flash (
    input  logic clk,
    input  real  vin,
    output logic high,  // fh
    output logic mid,   // fm
    output logic low    // fl
);

    real threshold_high;
    real threshold_mid;
    real threshold_low;

    task automatic set_thresholds(input real low_value, input real mid_value, input real high_value);
        threshold_low = low_value;
        threshold_mid = mid_value;
        threshold_high = high_value;
        {high, mid, low} = 3'b000;
    endtask

    // The flash decides with the odd stages, at the end of stage 6's amplify phase.
    always @(negedge clk) begin
        high <= #1.0 (vin > threshold_high);
        mid  <= #1.0 (vin > threshold_mid);
        low  <= #1.0 (vin > threshold_low);
    end

    always @(posedge clk) begin
        high <= #0.4 1'b0;
        mid  <= #0.4 1'b0;
        low  <= #0.4 1'b0;
    end

endmodule


module artpipe_model_pipeline (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vd,
    output logic [7:0] code,
    output logic       valid
);

    real residue1;
    real residue2;
    real residue3;
    real residue4;
    real residue5;
    real residue6;
    wire [14:0] d;  // {fh, fm, fl, hi6, lo6, ..., hi1, lo1}

    artpipe_model_stage #(.ODD(1'b1)) stage1 (.clk, .vin(vd),       .vout(residue1), .hi(d[1]),  .lo(d[0]));
    artpipe_model_stage #(.ODD(1'b0)) stage2 (.clk, .vin(residue1), .vout(residue2), .hi(d[3]),  .lo(d[2]));
    artpipe_model_stage #(.ODD(1'b1)) stage3 (.clk, .vin(residue2), .vout(residue3), .hi(d[5]),  .lo(d[4]));
    artpipe_model_stage #(.ODD(1'b0)) stage4 (.clk, .vin(residue3), .vout(residue4), .hi(d[7]),  .lo(d[6]));
    artpipe_model_stage #(.ODD(1'b1)) stage5 (.clk, .vin(residue4), .vout(residue5), .hi(d[9]),  .lo(d[8]));
    artpipe_model_stage #(.ODD(1'b0)) stage6 (.clk, .vin(residue5), .vout(residue6), .hi(d[11]), .lo(d[10]));

    artpipe_model_flash flash (.clk, .vin(residue6), .high(d[14]), .mid(d[13]), .low(d[12]));

    artpipe_correct correct (.clk, .rst_n, .d, .code, .valid);

    // STAGE ACCESS BY NUMBER
    task automatic configure_stage(input int k, input real ratio, input real vref, input real tau_ns,
                                   input real window_ns, input real noise, input int seed);
        case (k)
            1: stage1.configure(ratio, vref, tau_ns, window_ns, noise, seed);
            2: stage2.configure(ratio, vref, tau_ns, window_ns, noise, seed);
            3: stage3.configure(ratio, vref, tau_ns, window_ns, noise, seed);
            4: stage4.configure(ratio, vref, tau_ns, window_ns, noise, seed);
            5: stage5.configure(ratio, vref, tau_ns, window_ns, noise, seed);
            6: stage6.configure(ratio, vref, tau_ns, window_ns, noise, seed);
            default: $fatal(1, "there is no stage %0d", k);
        endcase
    endtask

    task automatic set_stage_thresholds(input int k, input real thi, input real tlo);
        case (k)
            1: stage1.set_thresholds(thi, tlo);
            2: stage2.set_thresholds(thi, tlo);
            3: stage3.set_thresholds(thi, tlo);
            4: stage4.set_thresholds(thi, tlo);
            5: stage5.set_thresholds(thi, tlo);
            6: stage6.set_thresholds(thi, tlo);
            default: $fatal(1, "there is no stage %0d", k);
        endcase
    endtask

    task automatic add_stage_point(input int k, input real x, input real y);
        case (k)
            1: stage1.add_point(x, y);
            2: stage2.add_point(x, y);
            3: stage3.add_point(x, y);
            4: stage4.add_point(x, y);
            5: stage5.add_point(x, y);
            6: stage6.add_point(x, y);
            default: $fatal(1, "there is no stage %0d", k);
        endcase
    endtask

    task automatic set_flash_thresholds(input real low, input real mid, input real high);
        flash.set_thresholds(low, mid, high);
    endtask

endmodule


module artpipe_model;

    localparam int LATENCY = 5;      // rising edges from a sampling instant to its code
    localparam int LEAD_CYCLES = 2;  // cycles in reset ahead of the first sample
    localparam int STAGES = 6;
    localparam int MAX_POINTS = 101;
    localparam int COMMON_COUNT = 7;
    localparam int FIELD_COUNT = 6;
    localparam int RATIO = 0, TAU_NS = 1, THI = 2, TLO = 3, NOISE = 4, POINTS = 5;

    logic clk;
    logic rst_n;
    real vd = 0.0;
    wire [7:0] code;
    wire valid;

    artpipe_model_pipeline pipeline (.clk, .rst_n, .vd, .code, .valid);

    // PARAMETER FILE
    string common_names [COMMON_COUNT] = '{"vref", "period_ns", "window_ns", "noise_seed",
                                           "flash_low", "flash_mid", "flash_high"};
    string field_names [FIELD_COUNT] = '{"ratio", "tau_ns", "thi", "tlo", "noise", "points"};

    string params_file;
    real common [COMMON_COUNT];
    bit common_given [COMMON_COUNT];
    real field [1:STAGES][FIELD_COUNT];
    bit field_given [1:STAGES][FIELD_COUNT];
    real point_x [1:STAGES][MAX_POINTS];
    real point_y [1:STAGES][MAX_POINTS];
    bit x_given [1:STAGES][MAX_POINTS];
    bit y_given [1:STAGES][MAX_POINTS];

    task automatic check_first(input bit given, input string name, input int line_number);
        if (given) $fatal(1, "%s line %0d: %s is given twice", params_file, line_number, name);
    endtask

    // Names are split by hand, because $sscanf reads an underscore after digits as part of
    // the number.
    task automatic store(input string name, input real value, input int line_number);
        int k;
        int i;
        string rest;
        string digits;

        for (int n = 0; n < COMMON_COUNT; n++)
            if (name == common_names[n]) begin
                check_first(common_given[n], name, line_number);
                common[n] = value;
                common_given[n] = 1'b1;
                return;
            end

        if (name.len() > 7 && name.substr(0, 4) == "stage" && name[5] >= "1" && name[5] <= "6"
                && name[6] == "_") begin
            k = name[5] - "0";
            rest = name.substr(7, name.len() - 1);
            for (int n = 0; n < FIELD_COUNT; n++)
                if (rest == field_names[n]) begin
                    check_first(field_given[k][n], name, line_number);
                    field[k][n] = value;
                    field_given[k][n] = 1'b1;
                    return;
                end
            if (rest.len() > 1 && (rest[0] == "x" || rest[0] == "y")) begin
                digits = rest.substr(1, rest.len() - 1);
                i = digits.atoi();
                if ($sformatf("%0d", i) == digits && i >= 0 && i < MAX_POINTS) begin
                    if (rest[0] == "x") begin
                        check_first(x_given[k][i], name, line_number);
                        point_x[k][i] = value;
                        x_given[k][i] = 1'b1;
                    end else begin
                        check_first(y_given[k][i], name, line_number);
                        point_y[k][i] = value;
                        y_given[k][i] = 1'b1;
                    end
                    return;
                end
            end
        end

        $fatal(1, "%s line %0d: unknown name %s", params_file, line_number, name);
    endtask

    function automatic real common_value(input string name);
        for (int n = 0; n < COMMON_COUNT; n++)
            if (name == common_names[n]) return common[n];
        $fatal(1, "no parameter %s", name);
    endfunction

    function automatic int whole(input real value, input string name);
        if (value != $floor(value) || value > 2147483647.0 || value < -2147483648.0)
            $fatal(1, "%s: %s = %g is not an integer", params_file, name, value);
        return int'(value);
    endfunction

    task automatic read_params();
        int file;
        int line_number;
        int count;
        string line;
        string name;
        string extra;
        real value;

        file = $fopen(params_file, "r");
        if (file == 0) $fatal(1, "cannot open parameter file %s", params_file);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            if ($sscanf(line, "%s", name) < 1) continue;
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count != 2)
                $fatal(1, "%s line %0d is not a name and a number: %s", params_file, line_number, line);
            store(name, value, line_number);
        end
        $fclose(file);

        for (int n = 0; n < COMMON_COUNT; n++)
            if (!common_given[n]) $fatal(1, "%s gives no %s", params_file, common_names[n]);
        for (int k = 1; k <= STAGES; k++) begin
            int points;
            for (int n = 0; n < FIELD_COUNT; n++)
                if (!field_given[k][n]) $fatal(1, "%s gives no stage%0d_%s", params_file, k, field_names[n]);
            points = whole(field[k][POINTS], $sformatf("stage%0d_points", k));
            if (points < 2 || points > MAX_POINTS)
                $fatal(1, "%s: stage%0d_points = %0d lies outside 2 to %0d", params_file, k, points, MAX_POINTS);
            for (int i = 0; i < MAX_POINTS; i++) begin
                if (i < points && !x_given[k][i]) $fatal(1, "%s gives no stage%0d_x%0d", params_file, k, i);
                if (i < points && !y_given[k][i]) $fatal(1, "%s gives no stage%0d_y%0d", params_file, k, i);
                if (i >= points && (x_given[k][i] || y_given[k][i]))
                    $fatal(1, "%s: point %0d of stage %0d lies past stage%0d_points = %0d",
                           params_file, i, k, k, points);
            end
        end
    endtask

    // SETUP
    real period_ns;

    task automatic configure();
        real window_ns;
        int seed;

        period_ns = common_value("period_ns");
        window_ns = common_value("window_ns");
        seed = whole(common_value("noise_seed"), "noise_seed");
        if (common_value("vref") <= 0.0) $fatal(1, "%s: vref must be positive", params_file);
        // Decision bits change 1 ns and 0.4 ns after the edges, so a half period must hold both.
        if (period_ns < 4.0) $fatal(1, "%s: period_ns = %g is below 4 ns", params_file, period_ns);
        if (window_ns <= 0.0 || window_ns > period_ns / 2.0)
            $fatal(1, "%s: window_ns = %g lies outside 0 to half the period", params_file, window_ns);

        for (int k = 1; k <= STAGES; k++) begin
            if (field[k][RATIO] <= 0.0) $fatal(1, "%s: stage%0d_ratio must be positive", params_file, k);
            if (field[k][TAU_NS] <= 0.0) $fatal(1, "%s: stage%0d_tau_ns must be positive", params_file, k);
            if (field[k][NOISE] < 0.0) $fatal(1, "%s: stage%0d_noise is negative", params_file, k);
            pipeline.configure_stage(k, field[k][RATIO], common_value("vref"), field[k][TAU_NS],
                                     window_ns, field[k][NOISE], seed + k);
            pipeline.set_stage_thresholds(k, field[k][THI], field[k][TLO]);
            for (int i = 0; i < int'(field[k][POINTS]); i++)
                pipeline.add_stage_point(k, point_x[k][i], point_y[k][i]);
        end
        pipeline.set_flash_thresholds(common_value("flash_low"), common_value("flash_mid"),
                                      common_value("flash_high"));
    endtask

    // INPUT FILE
    string input_file;
    int input_line = 0;

    task automatic next_sample(input int file, output bit found, output real t_ns, output real value);
        string line;
        string token;
        found = 1'b0;
        while (!found && $fgets(line, file) > 0) begin
            input_line++;
            if ($sscanf(line, "%s", token) < 1) continue;
            if ($sscanf(line, "%f %f %s", t_ns, value, token) != 2)
                $fatal(1, "%s line %0d is not a time and a voltage: %s", input_file, input_line, line);
            found = 1'b1;
        end
    endtask

    // CLOCK
    // clk falls at the sampling instant and rises half a period later. The code read 1 ns
    // after the rising edge belongs to the sample LATENCY - 1 cycles back.
    int sink;
    int written = 0;

    task automatic cycle(input real fall_time, input real value, input bit write);
        #(fall_time - $realtime);
        vd = value;
        clk = 1'b0;
        #(period_ns / 2.0);
        clk = 1'b1;
        #1.0;
        if (write) begin
            if (valid !== 1'b1) $fatal(1, "valid is low at the code of sample %0d", written);
            $fdisplay(sink, "%0d %0d", written, code);
            written++;
        end
    endtask

    // MAIN
    initial begin
        string output_file;
        int source;
        int samples;
        bit found;
        real t_ns;
        real value;
        real last_t;
        real shift;

        if (!$value$plusargs("params=%s", params_file)) $fatal(1, "+params=FILE is missing");
        if (!$value$plusargs("input=%s", input_file)) $fatal(1, "+input=FILE is missing");
        if (!$value$plusargs("output=%s", output_file)) $fatal(1, "+output=FILE is missing");

        read_params();
        configure();

        source = $fopen(input_file, "r");
        if (source == 0) $fatal(1, "cannot open input file %s", input_file);
        next_sample(source, found, t_ns, value);
        if (!found) $fatal(1, "input file %s holds no samples", input_file);
        sink = $fopen(output_file, "w");
        if (sink == 0) $fatal(1, "cannot write output file %s", output_file);

        // LEAD-IN
        // Reset is released 1 ns after the last lead-in rising edge, so the first valid code
        // is the first sample's.
        shift = (LEAD_CYCLES + 0.5) * period_ns - t_ns;
        rst_n = 1'b0;
        clk = 1'b1;
        for (int c = 0; c < LEAD_CYCLES; c++) cycle((c + 0.5) * period_ns, 0.0, 1'b0);
        rst_n = 1'b1;

        // SAMPLES
        samples = 0;
        while (found) begin
            if (samples > 0 && (t_ns - last_t > 1.01 * period_ns || t_ns - last_t < 0.99 * period_ns))
                $fatal(1, "%s line %0d: %g ns after the previous sample, period_ns is %g",
                       input_file, input_line, t_ns - last_t, period_ns);
            cycle(t_ns + shift, value, samples >= LATENCY - 1);
            last_t = t_ns;
            samples++;
            next_sample(source, found, t_ns, value);
        end
        $fclose(source);

        // FLUSH
        for (int c = 1; c < LATENCY; c++) cycle(last_t + shift + c * period_ns, 0.0, samples + c >= LATENCY);
        $fclose(sink);

        if (written != samples) $fatal(1, "%0d codes written for %0d samples", written, samples);
        $display("artpipe_model: %0d codes written to %s", written, output_file);
        $finish;
    end

endmodule
