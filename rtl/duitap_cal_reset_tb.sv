// Calibration SAR reset test

`timescale 1ns / 1ps

module duitap_cal_reset_tb;

    localparam realtime PERIOD = 1000.0 / 26.0;
    localparam int POWER_UP_CYCLES = 3;
    localparam int RESET_CYCLES = 3;
    localparam int RUN_CYCLES = 64 + 20;
    localparam int OUTPUTS = 9;
    localparam logic [OUTPUTS-1:0] SEARCH_OUTPUTS = 9'b001111111;

    // Power up with reset, MODE and every state unknown
    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic [1:0] mode;
    logic [4:0] code;
    logic       strobe;
    logic       done;
    logic       bias_full;
    logic       bias_plus;

    logic [OUTPUTS-1:0] unknown = '0;
    logic [OUTPUTS-1:0] unknown_run;
    int                 unknown_before = 0;
    int                 unknown_decisions = 0;
    int                 strobes = 0;
    realtime            release_time;
    realtime            done_time = -1.0;

    duitap_cal dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .cmp       (cmp),
        .mode      (mode),
        .code      (code),
        .strobe    (strobe),
        .done      (done),
        .bias_full (bias_full),
        .bias_plus (bias_plus)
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

    // Record the first rise of DONE in a run
    always @(posedge done) begin
        if (done === 1'b1 && done_time < 0.0) done_time = $realtime;
    end

    // Mark every output of the mask that is unknown now
    task automatic sample(input logic [OUTPUTS-1:0] mask);
        logic [OUTPUTS-1:0] levels;
        levels = {bias_plus, bias_full, done, strobe, code};
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
            if (mask[bit_index] && levels[bit_index] !== 1'b0 && levels[bit_index] !== 1'b1) begin
                unknown_run[bit_index] = 1'b1;
            end
        end
    endtask

    // Name an output by its index in {bias_plus, bias_full, done, strobe, code}
    function automatic string output_name(input int bit_index);
        if (bit_index == 8) return "bias_plus";
        if (bit_index == 7) return "bias_full";
        if (bit_index == 6) return "done";
        if (bit_index == 5) return "strobe";
        return $sformatf("code[%0d]", bit_index);
    endfunction

    // Reset with MODE at the given level, release, and sample through the search and after it
    // Reset must make every output known, whatever MODE is. With MODE unknown at
    // the release, the bias flops load the unknown level, so bias_full and
    // bias_plus are expected to be unknown from then on and are left out. The
    // search does not read MODE and must stay known.
    task automatic run_search(input logic [1:0] mode_now);
        logic [OUTPUTS-1:0] mask;

        // Assert reset between clock edges, set MODE and sample 1 ns later
        unknown_run = '0;
        @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        mode = mode_now;
        #1;
        sample('1);
        $display("MODE %b: reset asserted at %0.3f ns, code %b, strobe %b, done %b, bias_full %b, bias_plus %b",
                 mode, $realtime, code, strobe, done, bias_full, bias_plus);
        repeat (RESET_CYCLES) @(negedge clk) sample('1);

        // Release reset between clock edges and sample what must be known
        mask = ^mode_now === 1'bx ? SEARCH_OUTPUTS : '1;
        strobes = 0;
        done_time = -1.0;
        @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
        release_time = $realtime;
        repeat (RUN_CYCLES) @(negedge clk) sample(mask);

        // Report the run
        if (done_time >= 0.0) begin
            $display("MODE %b: %0d strobes, code %0d, DONE after %0.2f cycles, bias_full %b, bias_plus %b",
                     mode, strobes, code, (done_time - release_time) / PERIOD, bias_full, bias_plus);
        end else begin
            $display("MODE %b: %0d strobes, code %b, DONE never rose, bias_full %b, bias_plus %b",
                     mode, strobes, code, bias_full, bias_plus);
        end
        for (int bit_index = OUTPUTS - 1; bit_index >= 0; bit_index--) begin
            if (unknown_run[bit_index]) $display("unknown after reset with MODE %b: %s", mode, output_name(bit_index));
        end
        unknown |= unknown_run;
    endtask

    initial begin
        // Count the unknown outputs at power-up
        repeat (POWER_UP_CYCLES) @(negedge clk);
        unknown_run = '0;
        sample('1);
        unknown_before = $countones(unknown_run);
        $display("power-up: %0d of %0d outputs unknown before reset", unknown_before, OUTPUTS);

        // Leave MODE unknown first, then set each mode in turn
        run_search(2'bxx);
        for (int mode_index = 0; mode_index < 4; mode_index++) run_search(mode_index);

        // Report
        $display("unknown_before_reset = %0d", unknown_before);
        $display("unknown_cmp_decisions = %0d", unknown_decisions);
        $display("x_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
