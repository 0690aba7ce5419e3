// Calibration SAR testbench

`timescale 1ns / 1ps

// Analog loop model
// The replica current rises by one step per code from its base (all currents
// in nA). The comparator gives 1 while that current is strictly below the
// threshold, so a current equal to the threshold reads as 0. The SR latch
// powers up in either state, so cmp is unknown until the first strobe, and a
// reset of the logic leaves the last decision in place.
module duitap_cal_loop #(
    parameter realtime DECISION = 2.0
) (
    input  logic [4:0] code,
    input  logic       strobe,
    input  int         base,
    input  int         step,
    input  int         threshold,
    output logic       cmp
);

    logic [4:0] strobed_code;

    initial cmp = 1'bx;

    // Decide on the code present when strobe rises
    // A strobe shorter than the decision time leaves the latch undefined.
    always @(posedge strobe) begin
        if (strobe === 1'b1) begin
            strobed_code = code;
            #(DECISION);
            if (strobe !== 1'b1 || ^strobed_code === 1'bx) begin
                cmp = 1'bx;
            end else begin
                cmp = (base + int'(strobed_code) * step < threshold);
            end
        end
    end

endmodule

module duitap_cal_tb;

    localparam realtime PERIOD = 1000.0 / 26.0;
    localparam int LIMIT_CYCLES = 64;
    localparam int SETTLE_CYCLES = 7;
    localparam int BITS = 5;
    localparam int HOLD_CYCLES = 20;
    localparam int RANDOM_CASES = 200;
    localparam int SEED = 1732;
    localparam int PRINTED_FAILURES = 40;
    localparam int LOAD_EDGES = 3;
    localparam int MODES = 4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp;
    logic [1:0] mode = 2'b00;
    logic [4:0] code;
    logic       strobe;
    logic       done;
    logic       bias_full;
    logic       bias_plus;
    int         base;
    int         step;
    int         threshold;

    int         seed = SEED;
    int         move_seed = SEED + 1;
    int         failures = 0;
    int         checks = 0;
    int         cases = 0;
    int         aborted = 0;
    realtime    worst_cycles = 0.0;
    logic [1:0] case_mode = 2'b00;
    int         mode_cases[MODES];
    int         mode_checks[MODES];
    int         mode_failures[MODES];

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

    duitap_cal_loop loop (
        .code      (code),
        .strobe    (strobe),
        .base      (base),
        .step      (step),
        .threshold (threshold),
        .cmp       (cmp)
    );

    // Run the 26 MHz reference clock
    always #(PERIOD / 2) clk = ~clk;

    // Record the rise of DONE
    realtime done_time;
    always @(posedge done) begin
        if (done === 1'b1) done_time = $realtime;
    end

    // Watch the search at every falling clock edge
    // Outputs change on rising edges only, so the falling edge sees them settled.
    logic       watching = 1'b0;
    logic [4:0] last_code;
    int         stable_cycles;
    int         strobe_cycles;
    int         strobes;
    int         short_settles;
    int         long_strobes;
    int         unknown_cycles;
    always @(negedge clk) begin
        if (watching && done !== 1'b1) begin
            if (^{code, strobe, done} === 1'bx) unknown_cycles++;

            if (code !== last_code) stable_cycles = 0;
            else stable_cycles++;
            last_code = code;

            if (strobe === 1'b1) begin
                if (strobe_cycles == 0) begin
                    strobes++;
                    if (stable_cycles < SETTLE_CYCLES) short_settles++;
                end
                strobe_cycles++;
                if (strobe_cycles == 2) long_strobes++;
            end else begin
                strobe_cycles = 0;
            end
        end
    end

    // Watch the bias outputs from the release through the hold after DONE
    // They must show the loaded mode from the third rising edge on, while
    // MODE itself is moved at drawn times.
    logic       bias_watching = 1'b0;
    int         release_count = 0;
    int         load_edges;
    int         bias_off_search;
    int         bias_off_hold;
    int         mode_moves;

    // Count the rising edges of the load
    always @(posedge clk) begin
        if (bias_watching && load_edges < LOAD_EDGES) load_edges++;
    end

    // Count the cycles with the bias off the loaded mode
    always @(negedge clk) begin
        if (bias_watching && load_edges >= LOAD_EDGES) begin
            if (bias_full !== !case_mode[1] || bias_plus !== case_mode[0]) begin
                if (done === 1'b1) bias_off_hold++;
                else bias_off_search++;
            end
        end
    end

    // Draw for the MODE moves from their own seed
    // The number of moves follows the search's timing, so a shared seed would
    // give the gate-level run other cases than the RTL run.
    function automatic int draw_move(input int low, input int high);
        draw_move = low + int'($unsigned($random(move_seed)) % (high - low + 1));
    endfunction

    // Move MODE at drawn times once the logic has loaded it
    // A move is dropped if reset came or a new search started while it waited.
    always begin
        int release_now;
        wait (bias_watching && load_edges >= LOAD_EDGES);
        release_now = release_count;
        #(draw_move(5000, 200000) / 1000.0);
        if (bias_watching && release_count == release_now) begin
            mode = draw_move(0, MODES - 1);
            mode_moves++;
        end
    end

    // Name a mode
    function automatic string mode_name(input logic [1:0] mode_now);
        case (mode_now)
            2'b00: return "nominal";
            2'b01: return "high";
            2'b10: return "low";
            default: return "mid";
        endcase
    endfunction

    // Count one check, also under the case's mode
    task automatic check(input logic passed, input int index, input string what);
        checks++;
        mode_checks[case_mode]++;
        if (!passed) begin
            failures++;
            mode_failures[case_mode]++;
            if (failures <= PRINTED_FAILURES) $display("FAIL case %0d: %s", index, what);
        end
    endtask

    // Draw an integer from a closed range
    function automatic int draw(input int low, input int high);
        draw = low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // Find the largest code whose current stays below the threshold
    function automatic int best_code(input int base_now, input int step_now, input int threshold_now);
        best_code = 0;
        for (int trial = 0; trial < 32; trial++) begin
            if (base_now + trial * step_now < threshold_now) best_code = trial;
        end
    endfunction

    // Assert reset between clock edges, then check that every output is cleared
    task automatic assert_reset(input int index);
        @(posedge clk);
        #(draw(1000, 37000) / 1000.0);
        rst_n = 1'b0;
        watching = 1'b0;
        bias_watching = 1'b0;
        #1;
        check(code === 5'd0 && strobe === 1'b0 && done === 1'b0, index,
              $sformatf("outputs not cleared by reset (code %b, strobe %b, done %b)", code, strobe, done));
        check(bias_full === 1'b1 && bias_plus === 1'b0, index,
              $sformatf("bias not nominal under reset (bias_full %b, bias_plus %b)", bias_full, bias_plus));
    endtask

    // Set MODE under reset, release reset between clock edges and start watching
    task automatic release_reset(output realtime release_time);
        mode = draw(0, MODES - 1);
        case_mode = mode;
        repeat (draw(1, 4)) @(posedge clk);
        #(draw(1000, 37000) / 1000.0);
        rst_n = 1'b1;
        release_time = $realtime;
        done_time = -1.0;
        last_code = code;
        stable_cycles = 0;
        strobe_cycles = 0;
        strobes = 0;
        short_settles = 0;
        long_strobes = 0;
        unknown_cycles = 0;
        load_edges = 0;
        bias_off_search = 0;
        bias_off_hold = 0;
        mode_moves = 0;
        release_count++;
        watching = 1'b1;
        bias_watching = 1'b1;
    endtask

    // Run one search to DONE and check it
    task automatic run_case(input int index, input int base_now, input int step_now,
                            input int threshold_now, input int abort_cycles);
        realtime    release_time;
        realtime    cycles;
        int         expected;
        int         waited;
        int         search_moves;
        logic       held;
        logic [4:0] final_code;
        string      restart;

        // Start a search on other figures and cut it short when asked
        if (abort_cycles > 0) begin
            base = base_now;
            step = step_now;
            threshold = draw(base_now - step_now, base_now + 32 * step_now);
            assert_reset(index);
            release_reset(release_time);
            repeat (abort_cycles - 1) @(posedge clk);
            aborted++;
        end

        // Reset and release on this case's figures
        base = base_now;
        step = step_now;
        threshold = threshold_now;
        expected = best_code(base_now, step_now, threshold_now);
        assert_reset(index);
        release_reset(release_time);
        cases++;
        mode_cases[case_mode]++;

        // Wait for DONE, at most the limit
        waited = 0;
        while (done !== 1'b1 && waited <= LIMIT_CYCLES) begin
            @(negedge clk);
            waited++;
        end
        watching = 1'b0;
        @(negedge clk);
        search_moves = mode_moves;
        cycles = (done_time - release_time) / PERIOD;
        if (done_time < 0.0) begin
            check(1'b0, index, $sformatf("DONE missing %0d cycles after release", LIMIT_CYCLES));
        end else begin
            check(cycles <= LIMIT_CYCLES, index, $sformatf("DONE after %0.2f cycles", cycles));
            if (cycles > worst_cycles) worst_cycles = cycles;
        end

        // Check the search itself
        check(unknown_cycles == 0, index, $sformatf("unknown output in %0d cycles of the search", unknown_cycles));
        check(strobes == BITS, index, $sformatf("%0d strobes before DONE", strobes));
        check(short_settles == 0 && long_strobes == 0, index,
              $sformatf("%0d strobes after less than %0d settled cycles, %0d longer than a cycle",
                        short_settles, SETTLE_CYCLES, long_strobes));
        check(code === expected[4:0], index, $sformatf("code %0d, best %0d", code, expected));

        // Check that the code holds after DONE
        final_code = code;
        held = 1'b1;
        repeat (HOLD_CYCLES) begin
            @(negedge clk);
            if (code !== final_code || done !== 1'b1 || strobe !== 1'b0) held = 1'b0;
        end
        check(held, index, $sformatf("code, DONE or strobe moved within %0d cycles after DONE", HOLD_CYCLES));

        // Check that the bias followed the loaded mode and nothing else
        check(bias_off_search == 0, index,
              $sformatf("bias off the %s mode in %0d cycles of the search, MODE moved %0d times",
                        mode_name(case_mode), bias_off_search, search_moves));
        check(bias_off_hold == 0, index,
              $sformatf("bias off the %s mode in %0d cycles after DONE, MODE moved %0d times",
                        mode_name(case_mode), bias_off_hold, mode_moves - search_moves));

        restart = "";
        if (abort_cycles > 0) restart = $sformatf(", after a reset in cycle %0d of a search", abort_cycles);
        $display("case %0d: %s mode, base %0.1f uA, step %0.1f uA, threshold %0.3f uA, code %0d, best %0d, DONE after %0.2f cycles, MODE moved %0d times%s",
                 index, mode_name(case_mode), base_now / 1000.0, step_now / 1000.0, threshold_now / 1000.0, code,
                 expected, cycles, mode_moves, restart);
    endtask

    initial begin
        int index;
        int base_now;
        int step_now;
        int target;
        int offset;

        // Power up with the state unknown
        repeat (3) @(posedge clk);
        index = 0;

        // Place the threshold on every code and just above it
        $display("directed cases: thresholds on each code and 1 nA above it");
        for (int trial = 0; trial < 32; trial++) begin
            run_case(++index, 100000, 5000, 100000 + trial * 5000, 0);
            run_case(++index, 100000, 5000, 100000 + trial * 5000 + 1, 0);
        end

        // Place it below code 0 and above code 31
        $display("directed cases: thresholds outside the code range");
        run_case(++index, 100000, 5000, 90000, 0);
        run_case(++index, 100000, 5000, 300000, 0);

        // Reset in every cycle of a search and once after it, then search again
        $display("directed cases: reset in each cycle of a search");
        for (int cycle = 1; cycle <= 44; cycle++) begin
            run_case(++index, 100000, 5000, 100000 + (cycle % 32) * 5000 + 2500, cycle);
        end

        // Draw the random cases, a quarter of them reset part-way
        // The target runs from two codes below the range to two above it, and
        // the comparator's offset adds up to 2 uA either way.
        $display("random cases: %0d from seed %0d", RANDOM_CASES, SEED);
        for (int trial = 0; trial < RANDOM_CASES; trial++) begin
            base_now = draw(60000, 140000);
            step_now = draw(1000, 10000);
            target = draw(base_now - 2 * step_now, base_now + 33 * step_now);
            offset = draw(-2000, 2000);
            run_case(++index, base_now, step_now, target + offset, trial % 4 == 3 ? draw(1, 44) : 0);
        end

        // Count the cases and checks of each mode
        for (int mode_index = 0; mode_index < MODES; mode_index++) begin
            case_mode = mode_index;
            check(mode_cases[mode_index] > 0, 0, $sformatf("no case in the %s mode", mode_name(case_mode)));
            $display("mode %b (%s): %0d cases, %0d checks, %0d failures", case_mode, mode_name(case_mode),
                     mode_cases[mode_index], mode_checks[mode_index], mode_failures[mode_index]);
        end

        $display("cases = %0d", cases);
        $display("aborted_searches = %0d", aborted);
        $display("checks = %0d", checks);
        $display("worst_done_cycles = %0.3f", worst_cycles);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
