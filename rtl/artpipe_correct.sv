// Delay alignment and overlapping add for the six 1.5-bit stages and the 2-bit flash.
`timescale 1ns / 1ps

module artpipe_correct (
    input  logic        clk,      // converter clock, high in p1 (odd stages sample)
    input  logic        rst_n,
    input  logic [14:0] d,        // {fh, fm, fl, hi6, lo6, ..., hi1, lo1}
    output logic [7:0]  code,
    output logic        valid
);

    localparam int LATENCY = 5;  // rising edges from the sampling instant to a new code

    // STAGE DECISIONS
    // A stage holds its decision only through its amplify phase. Odd stages and the
    // flash amplify in p2 (clk low), so they are captured on the rising edge that ends
    // p2; even stages amplify in p1 and are captured on the falling edge that ends p1.
    logic [1:0] odd_capture  [3];
    logic [1:0] even_capture [3];
    logic [2:0] flash_capture;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < 3; i++) odd_capture[i] <= '0;
            flash_capture <= '0;
        end else begin
            for (int i = 0; i < 3; i++) odd_capture[i] <= d[4*i+1 -: 2];
            flash_capture <= d[14:12];
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < 3; i++) even_capture[i] <= '0;
        end else begin
            for (int i = 0; i < 3; i++) even_capture[i] <= d[4*i+3 -: 2];
        end
    end

    // DELAY ALIGNMENT
    // Stage k is decided (k-1) half cycles after stage 1. After capture every stage
    // is moved to the rising edge and delayed so that all seven decisions of one
    // sample meet the flash capture: 3, 2.5, 2, 1.5, 1 and 0.5 cycles.
    logic [1:0] stage1_delay [3];
    logic [1:0] stage2_delay [3];
    logic [1:0] stage3_delay [2];
    logic [1:0] stage4_delay [2];
    logic [1:0] stage5_delay;
    logic [1:0] stage6_delay;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < 3; i++) begin
                stage1_delay[i] <= '0;
                stage2_delay[i] <= '0;
            end
            for (int i = 0; i < 2; i++) begin
                stage3_delay[i] <= '0;
                stage4_delay[i] <= '0;
            end
            stage5_delay <= '0;
            stage6_delay <= '0;
        end else begin
            stage1_delay[0] <= odd_capture[0];
            stage2_delay[0] <= even_capture[0];
            stage3_delay[0] <= odd_capture[1];
            stage4_delay[0] <= even_capture[1];
            stage5_delay    <= odd_capture[2];
            stage6_delay    <= even_capture[2];
            for (int i = 1; i < 3; i++) begin
                stage1_delay[i] <= stage1_delay[i-1];
                stage2_delay[i] <= stage2_delay[i-1];
            end
            stage3_delay[1] <= stage3_delay[0];
            stage4_delay[1] <= stage4_delay[0];
        end
    end

    // OVERLAPPING ADD
    // code = 126 + 64 D1 + 32 D2 + ... + 2 D6 + flash count, which spans exactly 0 to 255.
    function automatic logic signed [9:0] stage_value(input logic [1:0] hi_lo, input int weight);
        case (hi_lo)
            2'b10:   return 10'(weight);
            2'b01:   return -10'(weight);
            default: return '0;  // both low is D = 0; both high cannot occur and is read as 0
        endcase
    endfunction

    logic [1:0] flash_count;
    logic signed [9:0] sum;

    assign flash_count = {1'b0, flash_capture[0]} + {1'b0, flash_capture[1]} + {1'b0, flash_capture[2]};

    always_comb begin
        sum = 10'sd126
            + stage_value(stage1_delay[2], 64)
            + stage_value(stage2_delay[2], 32)
            + stage_value(stage3_delay[1], 16)
            + stage_value(stage4_delay[1], 8)
            + stage_value(stage5_delay, 4)
            + stage_value(stage6_delay, 2)
            + 10'(flash_count);
    end

    // OUTPUT
    logic [2:0] fill;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= '0;
            valid <= 1'b0;
            fill  <= '0;
        end else begin
            if (sum < 0)        code <= 8'd0;
            else if (sum > 255) code <= 8'd255;
            else                code <= sum[7:0];
            if (fill == 3'(LATENCY - 1)) valid <= 1'b1;
            else fill <= fill + 3'd1;
        end
    end

endmodule
