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
    parameter real K_RISE    = 0.0,     // T_RISE change per volt of supply (ns/V)
    parameter real K_FALL    = 0.0,     // T_FALL change per volt of supply (ns/V)
    parameter real VT_HIGH   = 0.7,     // Schmitt thresholds on lim
    parameter real VT_LOW    = 0.5,
    parameter real VN_UV     = 0.0,     // limiter noise referred to rf_in, rms
    parameter int  SEED      = 1
) (
    input  real  rf_in,
    input  real  dvdd,     // supply's move from VDD
    output logic ckin
);

    real lim;
    real v_last;
    real t_last;
    real t_cross;
    real slope;
    real jitter;
    real delay;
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
            // The edge jitter is the input noise over the carrier's slope.
            if ($realtime - t_last > 1.0) begin
                t_cross = $realtime;
                jitter  = 0.0;
            end else begin
                t_cross = t_last + ($realtime - t_last) * (VOS - v_last) / (rf_in - v_last);
                slope   = (rf_in - v_last) / ($realtime - t_last);
                jitter  = 1.0e-6 * VN_UV / (slope > 0.0 ? slope : -slope) * $dist_normal(seed, 0, 1000) / 1000.0;
            end
            delay = t_cross + (above ? T_RISE + K_RISE * dvdd : T_FALL + K_FALL * dvdd) + jitter - $realtime;
            if (delay < 0.0)
                $fatal(1, "limiter delay ends before the carrier sample that found the crossing");
            lim <= #(delay) (above ? VDD : 0.0);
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
// Carrier detect
// ------------------------------------------------------------------
module fskd_model_cd #(
    parameter real VCD       = 0.02,    // carrier peak at which cd rises
    parameter real T_CD_RISE = 100.0,   // carrier start to cd rising
    parameter real T_CD_FALL = 1500.0   // carrier loss to cd falling
) (
    input  real  rf_in,
    output logic cd
);

    // cd follows the carrier's peak: it rises T_CD_RISE after rf_in first
    // passes VCD and falls once rf_in has stayed inside VCD for T_CD_FALL.
    localparam real POLL = 10.0;

    real t_above;
    bit  present;

    function automatic bit carrier_seen();
        carrier_seen = rf_in > VCD || rf_in < -VCD;
    endfunction

    // A carrier present at time zero is taken as settled, so cd starts high.
    initial begin
        cd      = 1'b0;
        present = 1'b0;
        t_above = 0.0;
        #0;
        if (carrier_seen()) begin
            present = 1'b1;
            cd      = 1'b1;
        end
    end

    always @(rf_in) begin
        if (carrier_seen()) begin
            t_above = $realtime;
            if (!present) begin
                present = 1'b1;
                cd <= #(T_CD_RISE) 1'b1;
            end
        end
    end

    // A held input changes no value, so its level is read here too.
    always #(POLL) begin
        if (carrier_seen())
            t_above = $realtime;
        if (present && $realtime - t_above >= T_CD_FALL) begin
            present = 1'b0;
            cd      = 1'b0;
        end
    end

endmodule

// ------------------------------------------------------------------
// Monoflop timer and data flip-flop
// ------------------------------------------------------------------
module fskd_model_timer #(
    parameter real IREF        = 4.0,     // reference current
    parameter real VREF        = 0.4,     // comparator threshold
    parameter real C10         = 1.2,     // ramp capacitance, C1, from the slope
    parameter real C5          = 2.4,     // ramp capacitance, C1 + C2, from the slope
    parameter real T_SET       = 0.5,     // ckin rising to clk rising
    parameter real T_START10   = 0.3,     // clk rising to the ramp's straight-line start
    parameter real T_START5    = 0.3,
    parameter real T_COMP10    = 7.0,     // ramp at VREF to trip rising
    parameter real T_COMP5     = 7.0,
    parameter real T_LATCH     = 0.3,     // trip rising to clk falling
    parameter real T_CLEAR     = 3.0,     // trip rising to trip falling, through the reset
    parameter real T_CQ        = 0.3,     // clk falling to data
    parameter real K_IRAMP     = 0.0,     // relative ramp current change per volt of supply
    parameter real K_IDYN      = 0.0,     // relative excess ramp current per volt of supply step
    parameter real TAU_GATE    = 400.0,   // decay of the excess current through the gate filter
    parameter real Q_JUMP      = 0.0,     // charge into the ramp per volt of supply step (pC/V)
    parameter real K_FIX       = 0.0,     // t_fix change per volt of supply, taken at the trip (ns/V)
    parameter real JITTER10_PS = 0.0,     // rms Td jitter from the noise, each range
    parameter real JITTER5_PS  = 0.0,
    parameter int  SEED        = 2
) (
    input  logic ckin,
    input  logic cd,
    input  logic range_5m,
    input  real  dvdd,     // supply's move from VDD
    output logic clk,
    output logic data
);

    // The ramp is integrated in steps of DT, so a supply ripple changes its slope on the way.
    localparam real DT = 0.1;

    real c_ramp;
    real t_start;
    real t_comp;
    real slope;
    real v_ramp;
    real dvdd_seen;
    real t_cross;
    real jitter;
    real delay;
    int  seed;
    bit  trip;

    initial begin
        clk  = 1'b0;
        data = 1'b0;
        trip = 1'b0;
        seed = SEED;
    end

    // gate filter of the mirror, settled at time zero
    real gate_from;
    real gate_to;
    real t_gate;

    function automatic real dvdd_gate(input real t);
        dvdd_gate = gate_to + (gate_from - gate_to) * $exp(-(t - t_gate) / TAU_GATE);
    endfunction

    initial begin
        #0;
        gate_from = dvdd;
        gate_to   = dvdd;
        t_gate    = 0.0;
    end

    always @(dvdd) begin
        gate_from = dvdd_gate($realtime);
        gate_to   = dvdd;
        t_gate    = $realtime;
    end

    // I = IREF (1 + K_IRAMP dvdd + K_IDYN (dvdd - dvdd_gate))
    function automatic real ramp_slope(input real c);
        ramp_slope = 1.0e-3 * IREF * (1.0 + K_IRAMP * dvdd + K_IDYN * (dvdd - dvdd_gate($realtime))) / c;
    endfunction

    // cd gate, a latch transparent while ckin is low
    logic cd_gate;

    initial cd_gate = 1'b0;

    always @(ckin or cd)
        if (!ckin)
            cd_gate = cd;

    // monoflop fires on ckin rising when idle and the gate is open
    always @(posedge ckin)
        if (!trip && !clk && cd_gate)
            clk <= #(T_SET) 1'b1;

    // Td = C * VREF / IREF + t_fix, t_fix = t_start + t_comp + T_LATCH
    // The ramp follows the line v = slope * (t - t_start) from clk rising.
    always @(posedge clk) begin
        c_ramp  = range_5m ? C5 : C10;
        t_start = range_5m ? T_START5 : T_START10;
        t_comp  = range_5m ? T_COMP5 : T_COMP10;
        slope     = ramp_slope(c_ramp);
        v_ramp    = -slope * t_start;
        dvdd_seen = dvdd;
        // a supply step while the ramp runs also puts the charge Q_JUMP * step on it
        while (v_ramp < VREF) begin
            #(DT);
            slope     = ramp_slope(c_ramp);
            v_ramp    = v_ramp + slope * DT + Q_JUMP * (dvdd - dvdd_seen) / c_ramp;
            dvdd_seen = dvdd;
        end
        t_cross = $realtime - (v_ramp - VREF) / slope;
        jitter  = 1.0e-3 * (range_5m ? JITTER5_PS : JITTER10_PS) * $dist_normal(seed, 0, 1000) / 1000.0;
        delay   = t_cross + t_comp + K_FIX * dvdd + jitter - $realtime;
        if (delay < 0.0)
            $fatal(1, "comparator delay ends before the ramp step that crossed VREF");
        trip   <= #(delay) 1'b1;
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
    parameter real K_RISE         = 0.0,
    parameter real K_FALL         = 0.0,
    parameter real K_IRAMP        = 0.0,
    parameter real K_IDYN         = 0.0,
    parameter real TAU_GATE       = 400.0,
    parameter real Q_JUMP         = 0.0,
    parameter real K_FIX          = 0.0,
    parameter real VN_UV          = 0.0,
    parameter real TD_JITTER10_PS = 0.0,
    parameter real TD_JITTER5_PS  = 0.0,
    parameter real VCD            = 0.02,
    parameter real T_CD_RISE      = 100.0,
    parameter real T_CD_FALL      = 1500.0,
    parameter int  SEED           = 1
) (
    input  real  rf_in,
    input  real  dvdd,     // supply's move from VDD
    input  logic range_5m,
    output logic ckin,
    output logic clk,
    output logic data,
    output logic cd
);

    fskd_model_cd #(
        .VCD(VCD), .T_CD_RISE(T_CD_RISE), .T_CD_FALL(T_CD_FALL)
    ) detect (
        .rf_in(rf_in),
        .cd   (cd)
    );

    fskd_model_regen #(
        .VDD(VDD), .VOS(VOS), .T_RISE(T_RISE), .T_FALL(T_FALL),
        .K_RISE(K_RISE), .K_FALL(K_FALL),
        .VT_HIGH(0.6 * VDD), .VT_LOW(0.4 * VDD),
        .VN_UV(VN_UV), .SEED(SEED)
    ) regen (
        .rf_in(rf_in),
        .dvdd (dvdd),
        .ckin (ckin)
    );

    fskd_model_timer #(
        .IREF(IREF), .VREF(VREF), .C10(C10), .C5(C5),
        .T_SET(T_SET), .T_START10(T_START10), .T_START5(T_START5),
        .T_COMP10(T_COMP10), .T_COMP5(T_COMP5),
        .T_LATCH(T_LATCH), .T_CLEAR(T_CLEAR), .T_CQ(T_CQ),
        .K_IRAMP(K_IRAMP), .K_IDYN(K_IDYN), .TAU_GATE(TAU_GATE), .Q_JUMP(Q_JUMP), .K_FIX(K_FIX),
        .JITTER10_PS(TD_JITTER10_PS), .JITTER5_PS(TD_JITTER5_PS), .SEED(SEED + 1)
    ) timer (
        .ckin    (ckin),
        .cd      (cd),
        .range_5m(range_5m),
        .dvdd    (dvdd),
        .clk     (clk),
        .data    (data)
    );

endmodule
