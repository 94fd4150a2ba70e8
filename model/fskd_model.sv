// ------------------------------------------------------------------
// fskd_model.sv  real-number model of the demodulator
// ------------------------------------------------------------------
// Times are in ns, voltages in V, capacitance in pF, current in uA,
// so C*V/I comes out in us. The parameters come from block simulations
// at one corner (tools/model.tcl writes them).

`timescale 1ns / 1fs

// ------------------------------------------------------------------
// Clock regenerator: limiter and Schmitt trigger
// ------------------------------------------------------------------
module fskd_model_regen #(
    parameter real VDD       = 1.2,
    parameter real VOS       = 0.0,     // limiter offset referred to rf_in
    parameter real T_RISE    = 1.0,     // rf_in crossing up to ckin rising
    parameter real T_FALL    = 1.0,     // rf_in crossing down to ckin falling
    parameter real VT_HIGH   = 0.7,     // Schmitt thresholds on lim
    parameter real VT_LOW    = 0.5,
    parameter real JITTER_PS = 0.0,     // rms edge jitter from the limiter's noise
    parameter int  SEED      = 1
) (
    input  real  rf_in,
    output logic ckin
);

    real lim;
    real v_last;
    real t_last;
    real t_cross;
    real jitter;
    int  seed;
    bit  above;

    initial begin
        lim    = 0.0;
        ckin   = 1'b0;
        v_last = 0.0;
        t_last = 0.0;
        above  = 1'b0;
        seed   = SEED;
    end

    // lim = VDD * (1 + sign(rf_in - VOS)) / 2, delayed by T_RISE or T_FALL
    always @(rf_in) begin
        if ((rf_in > VOS) != above) begin
            above   = rf_in > VOS;
            // A carrier that was held still crosses now, not somewhere since its last change.
            if ($realtime - t_last > 1.0)
                t_cross = $realtime;
            else
                t_cross = t_last + ($realtime - t_last) * (VOS - v_last) / (rf_in - v_last);
            jitter  = 1.0e-3 * JITTER_PS * $dist_normal(seed, 0, 1000) / 1000.0;
            if (above)
                lim <= #(t_cross + T_RISE + jitter - $realtime) VDD;
            else
                lim <= #(t_cross + T_FALL + jitter - $realtime) 0.0;
        end
        v_last = rf_in;
        t_last = $realtime;
    end

    // Schmitt trigger
    always @(lim) begin
        if (lim > VT_HIGH)
            ckin = 1'b1;
        else if (lim < VT_LOW)
            ckin = 1'b0;
    end

endmodule

// ------------------------------------------------------------------
// Monoflop timer and data flip-flop
// ------------------------------------------------------------------
module fskd_model_timer #(
    parameter real IREF       = 4.0,    // reference current
    parameter real VREF       = 0.4,    // comparator threshold
    parameter real C10        = 1.2,    // ramp capacitance, C1, from the slope
    parameter real C5         = 2.4,    // ramp capacitance, C1 + C2, from the slope
    parameter real T_SET      = 0.5,    // ckin rising to clk rising
    parameter real T_START10  = 0.3,    // clk rising to the ramp's straight-line start
    parameter real T_START5   = 0.3,
    parameter real T_COMP10   = 7.0,    // ramp at VREF to trip rising
    parameter real T_COMP5    = 7.0,
    parameter real T_LATCH    = 0.3,    // trip rising to clk falling
    parameter real T_CLEAR    = 3.0,    // trip rising to trip falling, through the reset
    parameter real T_CQ       = 0.3,    // clk falling to data
    parameter real JITTER_PS  = 0.0,    // rms Td jitter from the comparator's noise
    parameter int  SEED       = 2
) (
    input  logic ckin,
    input  logic range_5m,
    output logic clk,
    output logic data
);

    real c_ramp;
    real t_start;
    real t_comp;
    real t_ramp;
    real t_trip;
    real jitter;
    int  seed;
    bit  trip;

    initial begin
        clk  = 1'b0;
        data = 1'b0;
        trip = 1'b0;
        seed = SEED;
    end

    // Td = C * VREF / IREF + t_fix, t_fix = t_start + t_comp + T_LATCH
    always @(posedge ckin) begin
        if (!trip && !clk) begin
            c_ramp  = range_5m ? C5 : C10;
            t_start = range_5m ? T_START5 : T_START10;
            t_comp  = range_5m ? T_COMP5 : T_COMP10;
            t_ramp  = 1.0e3 * c_ramp * VREF / IREF;
            jitter  = 1.0e-3 * JITTER_PS * $dist_normal(seed, 0, 1000) / 1000.0;
            t_trip  = t_start + t_ramp + t_comp + jitter;
            clk    <= #(T_SET) 1'b1;
            trip   <= #(T_SET + t_trip) 1'b1;
        end
    end

    // set-reset latch: trip resets clk, and the ramp's reset clears trip
    always @(posedge trip) begin
        clk  <= #(T_LATCH) 1'b0;
        trip <= #(T_CLEAR) 1'b0;
    end

    // falling-edge flip-flop with inverted output
    always @(negedge clk)
        data <= #(T_CQ) !ckin;

endmodule

// ------------------------------------------------------------------
// Demodulator
// ------------------------------------------------------------------
module fskd_model #(
    parameter real VDD            = 1.2,
    parameter real VOS            = 0.0,
    parameter real T_RISE         = 1.0,
    parameter real T_FALL         = 1.0,
    parameter real IREF           = 4.0,
    parameter real VREF           = 0.4,
    parameter real C10            = 1.2,
    parameter real C5             = 2.4,
    parameter real T_SET          = 0.5,
    parameter real T_START10      = 0.3,
    parameter real T_START5       = 0.3,
    parameter real T_COMP10       = 7.0,
    parameter real T_COMP5        = 7.0,
    parameter real T_LATCH        = 0.3,
    parameter real T_CLEAR        = 3.0,
    parameter real T_CQ           = 0.3,
    parameter real EDGE_JITTER_PS = 0.0,
    parameter real TD_JITTER_PS   = 0.0,
    parameter int  SEED           = 1
) (
    input  real  rf_in,
    input  logic range_5m,
    output logic ckin,
    output logic clk,
    output logic data
);

    fskd_model_regen #(
        .VDD(VDD), .VOS(VOS), .T_RISE(T_RISE), .T_FALL(T_FALL),
        .VT_HIGH(0.6 * VDD), .VT_LOW(0.4 * VDD),
        .JITTER_PS(EDGE_JITTER_PS), .SEED(SEED)
    ) regen (
        .rf_in(rf_in),
        .ckin (ckin)
    );

    fskd_model_timer #(
        .IREF(IREF), .VREF(VREF), .C10(C10), .C5(C5),
        .T_SET(T_SET), .T_START10(T_START10), .T_START5(T_START5),
        .T_COMP10(T_COMP10), .T_COMP5(T_COMP5),
        .T_LATCH(T_LATCH), .T_CLEAR(T_CLEAR), .T_CQ(T_CQ),
        .JITTER_PS(TD_JITTER_PS), .SEED(SEED + 1)
    ) timer (
        .ckin    (ckin),
        .range_5m(range_5m),
        .clk     (clk),
        .data    (data)
    );

endmodule
