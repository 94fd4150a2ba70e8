// ------------------------------------------------------------------
// tb_td.sv  model's Td on the td bench's stimulus
// ------------------------------------------------------------------
// Carrier edges every 400 ns (rising at 20 ns), the range switches to
// 5 MHz at 1000 ns, and the widths of clk pulses 2 and 5 are printed, as
// the transistor deck benches/td.sp measures them.

`timescale 1ns / 1fs
`include "fskd_params.svh"

module tb_td #(
    parameter real DVDD = 0.0
);

    localparam real STOP_NS   = 2000.0;
    localparam real SWITCH_NS = 1000.0;

    real  rf_in;
    logic range_5m;
    logic ckin;
    logic clk;
    logic data;

    fskd_model #(`FSKD_PARAMS) dut (
        .rf_in   (rf_in),
        .dvdd    (DVDD),
        .range_5m(range_5m),
        .ckin    (ckin),
        .clk     (clk),
        .data    (data)
    );

    // ------------------------------------------------------------------
    // Square carrier of +-100 mV with 1 ns edges
    // ------------------------------------------------------------------
`include "square_carrier.svh"

    // ------------------------------------------------------------------
    // Pulse widths
    // ------------------------------------------------------------------
    int  pulse;
    real t_rise;
    real td10;
    real td5;
    initial begin
        pulse = 0;
        td10  = -1.0;
        td5   = -1.0;
    end

    always @(posedge clk) begin
        pulse  = pulse + 1;
        t_rise = $realtime;
    end

    always @(negedge clk) begin
        if (pulse == 2) td10 = $realtime - t_rise;
        if (pulse == 5) td5  = $realtime - t_rise;
    end

    initial begin
        #(STOP_NS);
        if (pulse < 5) begin
            $display("error: %0d clk pulses, 5 expected", pulse);
            $finish(1);
        end
        $display("td10_ns = %.4f", td10);
        $display("td5_ns = %.4f", td5);
        $finish;
    end

endmodule
