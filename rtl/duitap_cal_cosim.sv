// Calibration SAR for d_cosim

`timescale 1ns / 1ps

// Keep one vector each way, so the port order cannot change the bit mapping
module duitap_cal_cosim (
    input  logic [4:0] inputs,   // {mode[1:0], cmp, rst_n, clk}
    output logic [8:0] outputs   // {bias_plus, bias_full, done, strobe, code[4:0]}
);

    logic [4:0] levels;

    // Hold the last known level of each input
    // An adc_bridge reports x while its input is between in_low and in_high.
    // Verilog counts 0 to x and x to 1 as two rising edges, which clocks the
    // SAR twice on a slow clock edge, so x never reaches the logic.
    always @(inputs) begin
        for (int i = 0; i < 5; i++) begin
            if (inputs[i] === 1'b0 || inputs[i] === 1'b1) begin
                levels[i] = inputs[i];
            end
        end
    end

    duitap_cal calibration (
        .clk       (levels[0]),
        .rst_n     (levels[1]),
        .cmp       (levels[2]),
        .mode      (levels[4:3]),
        .code      (outputs[4:0]),
        .strobe    (outputs[5]),
        .done      (outputs[6]),
        .bias_full (outputs[7]),
        .bias_plus (outputs[8])
    );

endmodule
