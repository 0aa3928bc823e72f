// Reset test: outputs must hold no unknown bit from the first reset onward.
`timescale 1ns / 1ps

module artpipe_correct_reset_tb;

    localparam real PERIOD = 33.333;

    logic clk = 1'b0;
    logic rst_n;
    logic [14:0] d;
    logic [7:0] code;
    logic valid;

    artpipe_correct dut (.clk(clk), .rst_n(rst_n), .d(d), .code(code), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    int unknown_bits = 0;
    int checks = 0;
    logic checking = 1'b0;

    // STIMULUS
    // Inputs stay unknown through reset, as comparators are before their first strobe.
    initial begin
        rst_n = 1'bx;
        d = 'x;
        #(0.3 * PERIOD) rst_n = 1'b0;
        #1 checking = 1'b1;
        #(3 * PERIOD) rst_n = 1'b1;
        d = '0;
        repeat (20) begin
            @(negedge clk);
            d = 15'($random);
        end
        #(2 * PERIOD) rst_n = 1'b0;
        #(2 * PERIOD) rst_n = 1'b1;
        #(10 * PERIOD);
        $display("checks = %0d", checks);
        // A run that checked too little counts as unknown everywhere.
        if (checks < 100) unknown_bits += 1000;
        $display("unknown_bits = %0d", unknown_bits);
        $finish;
    end

    // CHECK
    always #1 if (checking) begin
        checks++;
        for (int i = 0; i < 8; i++) if (code[i] === 1'bx || code[i] === 1'bz) unknown_bits++;
        if (valid === 1'bx || valid === 1'bz) unknown_bits++;
    end

endmodule
