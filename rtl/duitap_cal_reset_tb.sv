// Calibration SAR reset test

`timescale 1ns / 1ps

module duitap_cal_reset_tb;

    localparam realtime PERIOD = 1000.0 / 26.0;
    localparam int POWER_UP_CYCLES = 3;
    localparam int RESET_CYCLES = 3;
    localparam int RUN_CYCLES = 64 + 20;
    localparam int OUTPUTS = 7;

    // Power up with reset and every state unknown
    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic [4:0] code;
    logic       strobe;
    logic       done;

    logic [OUTPUTS-1:0] unknown = '0;
    int                 unknown_before = 0;
    int                 unknown_decisions = 0;
    int                 strobes = 0;
    realtime            release_time;
    realtime            done_time = -1.0;

    duitap_cal dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .cmp    (cmp),
        .code   (code),
        .strobe (strobe),
        .done   (done)
    );

    // Trip between codes 12 and 13
    duitap_cal_loop loop (
        .code      (code),
        .strobe    (strobe),
        .base      (100000),
        .step      (5000),
        .threshold (162500),
        .cmp       (cmp)
    );

    // Run the 26 MHz reference clock
    always #(PERIOD / 2) clk = ~clk;

    // Count the strobes and the decisions taken on an unknown cmp
    // The logic samples cmp at the rising edge that ends its strobe cycle, and
    // this block reads the levels from before that edge.
    always @(posedge clk) begin
        if (strobe === 1'b1 && rst_n === 1'b1) begin
            strobes++;
            if (cmp !== 1'b0 && cmp !== 1'b1) unknown_decisions++;
        end
    end

    // Record the rise of DONE
    always @(posedge done) begin
        if (done === 1'b1 && done_time < 0.0) done_time = $realtime;
    end

    // Mark every output that is unknown now
    task automatic sample();
        logic [OUTPUTS-1:0] levels;
        levels = {done, strobe, code};
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
            if (levels[bit_index] !== 1'b0 && levels[bit_index] !== 1'b1) unknown[bit_index] = 1'b1;
        end
    endtask

    // Name an output by its index in {done, strobe, code}
    function automatic string output_name(input int bit_index);
        if (bit_index == 6) return "done";
        if (bit_index == 5) return "strobe";
        return $sformatf("code[%0d]", bit_index);
    endfunction

    initial begin
        // Count the unknown outputs at power-up
        repeat (POWER_UP_CYCLES) @(negedge clk);
        sample();
        unknown_before = $countones(unknown);
        unknown = '0;
        $display("power-up: %0d of %0d outputs unknown before reset", unknown_before, OUTPUTS);

        // Assert reset between clock edges and sample 1 ns later
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        sample();
        $display("reset asserted at %0.3f ns: code %b, strobe %b, done %b", $realtime, code, strobe, done);
        repeat (RESET_CYCLES) @(negedge clk) sample();

        // Release reset and sample through the search and after it
        @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
        release_time = $realtime;
        $display("reset released at %0.3f ns", release_time);
        repeat (RUN_CYCLES) @(negedge clk) sample();

        // Report
        if (done_time >= 0.0) begin
            $display("search: %0d strobes, code %0d, DONE after %0.2f cycles", strobes, code,
                     (done_time - release_time) / PERIOD);
        end else begin
            $display("search: %0d strobes, code %b, DONE never rose", strobes, code);
        end
        for (int bit_index = OUTPUTS - 1; bit_index >= 0; bit_index--) begin
            if (unknown[bit_index]) $display("unknown after reset: %s", output_name(bit_index));
        end
        $display("unknown_before_reset = %0d", unknown_before);
        $display("unknown_cmp_decisions = %0d", unknown_decisions);
        $display("x_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
