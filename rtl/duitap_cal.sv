// Bias calibration SAR

`timescale 1ns / 1ps

module duitap_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic [1:0] mode,
    output logic [4:0] code,
    output logic       strobe,
    output logic       done,
    output logic       bias_full,
    output logic       bias_plus
);

    logic       reset_meta;
    logic       reset_sync_n;
    logic [4:0] trial;
    logic [2:0] settle;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // Take the mode while the synchroniser holds the search in reset
    // MODE is a static strap. It is loaded at the two clock edges that follow
    // the release of RST_N and then held until the next reset, so the search
    // and the bias that it sets belong to one mode. Reset itself gives the
    // nominal mode.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_full <= 1'b1;
            bias_plus <= 1'b0;
        end else if (!reset_sync_n) begin
            bias_full <= !mode[1];
            bias_plus <= mode[0];
        end
    end

    // Search the bits, MSB first
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            code   <= 5'b00000;
            trial  <= 5'b00000;
            settle <= 3'd0;
            strobe <= 1'b0;
            done   <= 1'b0;
        end else if (trial == 5'b00000) begin
            // Try the MSB first
            if (!done) begin
                code  <= 5'b10000;
                trial <= 5'b10000;
            end
        end else begin
            settle <= settle + 3'd1;

            // Strobe for the eighth cycle of the bit
            if (settle == 3'd6) begin
                strobe <= 1'b1;
            end

            // Keep or clear the bit, then try the next one
            // The comparator's SR latch holds its decision from shortly after
            // strobe rises, so cmp is sampled without a synchroniser at the
            // edge that ends the strobe cycle.
            if (settle == 3'd7) begin
                strobe <= 1'b0;
                code   <= (cmp ? code : code & ~trial) | (trial >> 1);
                trial  <= trial >> 1;
                done   <= trial[0];
            end
        end
    end

endmodule
