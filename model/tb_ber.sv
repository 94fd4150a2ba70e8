// ------------------------------------------------------------------
// tb_ber.sv  model's bit errors and margin on a long record
// ------------------------------------------------------------------

`timescale 1ns / 1fs
`include "fskd_params.svh"

module tb_ber #(
    parameter real   BIT_NS   = 200.0,
    parameter bit    RANGE_5M = 1'b0,
    parameter int    BITS     = 10220,
    parameter int    PRBS     = 9,
    parameter real   VSTEP    = 0.1,
    parameter string MARGINS  = ""
);

    localparam real AMPLITUDE = 0.1;
    localparam real STEP      = 0.25;
    localparam real START_NS  = 100.0;
    localparam int  PREAMBLE  = 5;
    localparam int  TRAILING  = 2;
    localparam int  SENT      = PREAMBLE + BITS + TRAILING;
    localparam real PI        = 3.141592653589793;

    // ripple as in the transistor benches: pulse(0 VSTEP 50n 1n 1n 134.5n 271n)
    localparam real RIPPLE_DELAY  = 50.0;
    localparam real RIPPLE_EDGE   = 1.0;
    localparam real RIPPLE_HIGH   = 134.5;
    localparam real RIPPLE_PERIOD = 271.0;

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
    // Bits: preamble, PRBS-9 or PRBS-7 payload, trailing 1-bits
    // ------------------------------------------------------------------
    // PRBS-7 is the transistor benches' pattern (tools/fskd_stim.tcl).
    bit sent [SENT];
    int ones;

    initial begin : pattern
        logic [8:0] state;
        state = 9'h1ff;
        ones  = 0;
        for (int i = 0; i < SENT; i++) begin
            if (i < PREAMBLE || i >= PREAMBLE + BITS) begin
                sent[i] = 1'b1;
            end else if (PRBS == 7) begin
                sent[i] = state[6];
                state   = {2'b00, state[5:0], state[6] ^ state[5]};
                ones    = ones + sent[i];
            end else begin
                sent[i] = state[8];
                state   = {state[7:0], state[8] ^ state[4]};
                ones    = ones + sent[i];
            end
        end
    end

    // ------------------------------------------------------------------
    // Phase-continuous FSK carrier and square supply ripple
    // ------------------------------------------------------------------
    // A 1-bit advances the phase by one cycle and a 0-bit by two.
    real phase;
    real t;
    real t_ripple;
    int  bit_index;

    initial begin
        rf_in    = 0.0;
        dvdd     = 0.0;
        range_5m = RANGE_5M;
        phase    = 0.0;
        forever begin
            #(STEP);
            t = $realtime;

            bit_index = int'($floor((t - START_NS) / BIT_NS));
            if (t < START_NS)
                phase = 0.0;
            else if (bit_index < SENT)
                phase = phase + 2.0 * PI * (sent[bit_index] ? 1.0 : 2.0) * STEP / BIT_NS;
            rf_in = AMPLITUDE * $sin(phase);

            t_ripple = t - RIPPLE_DELAY - RIPPLE_PERIOD * $floor((t - RIPPLE_DELAY) / RIPPLE_PERIOD);
            if (t < RIPPLE_DELAY)
                dvdd = 0.0;
            else if (t_ripple < RIPPLE_EDGE)
                dvdd = VSTEP * t_ripple / RIPPLE_EDGE;
            else if (t_ripple < RIPPLE_EDGE + RIPPLE_HIGH)
                dvdd = VSTEP;
            else if (t_ripple < 2.0 * RIPPLE_EDGE + RIPPLE_HIGH)
                dvdd = VSTEP * (1.0 - (t_ripple - RIPPLE_EDGE - RIPPLE_HIGH) / RIPPLE_EDGE);
            else
                dvdd = 0.0;
        end
    end

    // ------------------------------------------------------------------
    // Clocks per bit and sampled data
    // ------------------------------------------------------------------
    int clocks [SENT];
    bit sampled [SENT];
    int clk_bit;

    initial
        for (int i = 0; i < SENT; i++)
            clocks[i] = 0;

    always @(posedge clk) begin
        clk_bit = int'($floor(($realtime - START_NS) / BIT_NS));
        if (clk_bit >= 0 && clk_bit < SENT)
            clocks[clk_bit] = clocks[clk_bit] + 1;
    end

    // data is read well after the flip-flop's clock-to-output time
    always @(negedge clk) begin : read_data
        int index;
        index = clk_bit;
        #(5.0);
        if (index >= 0 && index < SENT)
            sampled[index] = data;
    end

    // ------------------------------------------------------------------
    // Sampling margin: the sample to the nearest ckin edge
    // ------------------------------------------------------------------
    real t_edge;
    real t_sample;
    real margin;
    real margin_sum;
    int  margin_count;
    int  sample_bit;
    bit  pending;
    int  margin_file;

    initial begin
        t_edge       = -1.0e9;
        margin       = 1.0e9;
        margin_sum   = 0.0;
        margin_count = 0;
        pending      = 1'b0;
        margin_file  = 0;
        if (MARGINS != "")
            margin_file = $fopen(MARGINS, "w");
    end

    always @(negedge clk) begin
        t_sample   = $realtime;
        sample_bit = clk_bit;
        pending    = 1'b1;
    end

    always @(ckin) begin
        if (pending && sample_bit >= PREAMBLE && sample_bit < PREAMBLE + BITS) begin
            if ($realtime - t_sample < margin)
                margin = $realtime - t_sample;
            if (t_sample - t_edge < margin)
                margin = t_sample - t_edge;
            margin_sum   = margin_sum + (($realtime - t_sample < t_sample - t_edge) ? $realtime - t_sample : t_sample - t_edge);
            margin_count = margin_count + 1;
            if (margin_file != 0)
                $fdisplay(margin_file, "%0d %.4f %.4f", sample_bit - PREAMBLE, t_sample - t_edge, $realtime - t_sample);
        end
        pending = 1'b0;
        t_edge  = $realtime;
    end

    // ------------------------------------------------------------------
    // Count
    // ------------------------------------------------------------------
    int missing;
    int extra;
    int wrong;

    initial begin
        #(START_NS + (SENT + 1) * BIT_NS);
        missing = 0;
        extra   = 0;
        wrong   = 0;
        for (int i = PREAMBLE; i < PREAMBLE + BITS; i++) begin
            if (clocks[i] == 0)
                missing = missing + 1;
            else if (clocks[i] > 1)
                extra = extra + 1;
            else if (sampled[i] != sent[i])
                wrong = wrong + 1;
        end
        if (margin_file != 0)
            $fclose(margin_file);
        $display("bits = %0d", BITS);
        $display("ones = %0d", ones);
        $display("missing = %0d", missing);
        $display("extra = %0d", extra);
        $display("wrong = %0d", wrong);
        $display("bit_errors = %0d", missing + extra + wrong);
        $display("margins = %0d", margin_count);
        $display("margin_ns = %.3f", margin_count > 0 ? margin : -1.0);
        $display("mean_margin_ns = %.3f", margin_count > 0 ? margin_sum / margin_count : -1.0);
        $finish;
    end

endmodule
