// ------------------------------------------------------------------
// tb_tdstep.sv  model's Td against the tdstep bench's supply steps
// ------------------------------------------------------------------
// Carrier edges every 400 ns and the steps of benches/tdstep.sp, placed
// from each clk rise as that deck places them from its pulse starts. The
// range switches to 5 MHz after the tenth pulse.

`timescale 1ns / 1fs
`include "fskd_params.svh"

module tb_tdstep #(
    parameter real VSTEP = 0.1
);

    localparam real STOP_NS   = 8000.0;
    localparam real SWITCH_NS = 3900.0;

    real  rf_in;
    real  dvdd;
    logic range_5m;
    logic ckin;
    logic clk;
    logic data;

    fskd_model #(`FSKD_PARAMS) dut (
        .rf_in   (rf_in),
        .dvdd    (dvdd),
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
    // Steps: pulse, time after its clk rise, supply after the step
    // ------------------------------------------------------------------
    int  pulse;
    real t_rise;
    real width [21];

    initial begin
        dvdd  = 0.0;
        pulse = 0;
    end

    task automatic step_at(input real offset, input real level);
        #(offset - EDGE / 2);
        dvdd = level / 2.0;
        #(EDGE);
        dvdd = level;
    endtask

    always @(posedge clk) begin
        pulse  = pulse + 1;
        t_rise = $realtime;
        case (pulse)
            3:  step_at(2.0, VSTEP);
            5:  step_at(60.0, 0.0);
            7:  step_at(60.0, VSTEP);
            9:  step_at(2.0, 0.0);
            13: step_at(2.0, VSTEP);
            15: step_at(120.0, 0.0);
            17: step_at(120.0, VSTEP);
            19: step_at(2.0, 0.0);
            default: ;
        endcase
    end

    always @(negedge clk)
        if (pulse <= 20)
            width[pulse] = $realtime - t_rise;

    // ------------------------------------------------------------------
    // Largest move against the last pulse before the first step
    // ------------------------------------------------------------------
    real dtd10;
    real dtd5;
    real move;

    initial begin
        #(STOP_NS);
        if (pulse < 20) begin
            $display("error: %0d clk pulses, 20 expected", pulse);
            $finish(1);
        end
        dtd10 = 0.0;
        dtd5  = 0.0;
        for (int n = 3; n <= 10; n++) begin
            move = 100.0 * (width[n] > width[2] ? width[n] - width[2] : width[2] - width[n]) / width[2];
            if (move > dtd10) dtd10 = move;
        end
        for (int n = 13; n <= 20; n++) begin
            move = 100.0 * (width[n] > width[12] ? width[n] - width[12] : width[12] - width[n]) / width[12];
            if (move > dtd5) dtd5 = move;
        end
        $display("dtd10_pct = %.4f", dtd10);
        $display("dtd5_pct = %.4f", dtd5);
        $finish;
    end

endmodule
