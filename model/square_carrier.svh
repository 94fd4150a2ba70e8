// ------------------------------------------------------------------
// square_carrier.svh  td benches' square carrier and range switch
// ------------------------------------------------------------------
// Included inside a testbench that declares rf_in, range_5m, STOP_NS
// and SWITCH_NS. Edges of +-100 mV every 200 ns, 1 ns long, rising at 20 ns.

    localparam real STEP = 0.05;
    localparam real EDGE = 1.0;

    real phase;
    initial begin
        rf_in    = -0.1;
        range_5m = 1'b0;
        while ($realtime < STOP_NS) begin
            #(STEP);
            phase = $realtime - 400.0 * $floor($realtime / 400.0);
            if (phase < 20.0 - EDGE / 2)
                rf_in = -0.1;
            else if (phase < 20.0 + EDGE / 2)
                rf_in = -0.1 + 0.2 * (phase - 20.0 + EDGE / 2) / EDGE;
            else if (phase < 220.0 - EDGE / 2)
                rf_in = 0.1;
            else if (phase < 220.0 + EDGE / 2)
                rf_in = 0.1 - 0.2 * (phase - 220.0 + EDGE / 2) / EDGE;
            else
                rf_in = -0.1;
            range_5m = $realtime > SWITCH_NS;
        end
    end
