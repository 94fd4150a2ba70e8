// ------------------------------------------------------------------
// tb_fskd_sync.sv  word logic behind the demodulator model
// ------------------------------------------------------------------

`timescale 1ns / 1fs
`include "fskd_params_tt.svh"

module tb_fskd_sync;

    parameter int WORDS = 4;

    localparam real STEP      = 0.5;
    localparam real AMPLITUDE = 0.1;
    localparam real PI        = 3.141592653589793;
    localparam real GAP_NS    = 2000.0;
    localparam real LIMIT_NS  = 2.0e6;
    localparam int  SEED      = 32'h5eed;

    real        rf_in;
    logic       range_5m;
    logic       ckin;
    logic       clk;
    logic       data;
    logic       cd;
    logic       rst_n;
    logic       locked;
    logic [7:0] word;
    logic       word_valid;

    fskd_model #(`FSKD_PARAMS) model (
        .rf_in   (rf_in),
        .dvdd    (0.0),
        .range_5m(range_5m),
        .ckin    (ckin),
        .clk     (clk),
        .data    (data),
        .cd      (cd)
    );

    fskd_sync #(.WORDS(WORDS)) dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .cd        (cd),
        .data      (data),
        .locked    (locked),
        .word      (word),
        .word_valid(word_valid)
    );

    // ------------------------------------------------------------------
    // Burst record
    // ------------------------------------------------------------------
    string      scenario;
    bit         sent[$];
    int         frame_start[$];
    logic [7:0] expected[$];
    bit         delivered[$];
    bit         region_failed[$];
    logic [7:0] pending[$];
    real        burst_t0;
    real        bit_ns;
    bit         active;
    bit         valid_before;
    int         failures;
    int         scenario_failures;
    int         scenario_edges;
    int         settled_edges;
    real        t_first_edge;
    int         scenario_bits;
    int         scenario_words;
    int         seed;

    task automatic fail(input string what, input string wanted, input string got);
        $display("fail %s: %s, expected %s, got %s", scenario, what, wanted, got);
        failures          = failures + 1;
        scenario_failures = scenario_failures + 1;
    endtask

    // ------------------------------------------------------------------
    // Scenario and frame building
    // ------------------------------------------------------------------
    // Every scenario starts from a reset while the carrier is off.
    task automatic begin_scenario(input string name);
        scenario          = name;
        scenario_failures = 0;
        scenario_edges    = 0;
        scenario_bits     = 0;
        scenario_words    = 0;
        rst_n             = 1'b0;
        #(100.0);
        rst_n = 1'b1;
        #(100.0);
    endtask

    task automatic end_scenario();
        $display("scenario %s: %0d bits, %0d clk edges, %0d words, %0d failures",
                 scenario, scenario_bits, scenario_edges, scenario_words, scenario_failures);
    endtask

    task automatic begin_burst();
        sent.delete();
        frame_start.delete();
        expected.delete();
        delivered.delete();
        region_failed.delete();
    endtask

    task automatic add_idle(input int count);
        repeat (count) sent.push_back(1'b0);
    endtask

    // Words come from pending, repeated if it holds fewer than WORDS.
    task automatic add_frame();
        add_cut_frame(8 * WORDS);
    endtask

    // A frame cut after its first bits payload bits, as a fading carrier
    // leaves it. Only its complete words are expected.
    task automatic add_cut_frame(input int bits);
        logic [7:0] value;
        repeat (5) sent.push_back(1'b1);
        frame_start.push_back(sent.size());
        sent.push_back(1'b0);
        for (int b = 0; b < bits; b++) begin
            value = pending[(b / 8) % pending.size()];
            if (b % 8 == 0 && b + 8 <= bits) begin
                expected.push_back(value);
                delivered.push_back(1'b0);
            end
            sent.push_back(value[7 - b % 8]);
        end
    endtask

    task automatic add_random_frame();
        pending.delete();
        for (int k = 0; k < WORDS; k++)
            pending.push_back(8'($random(seed)));
        add_frame();
    endtask

    // ------------------------------------------------------------------
    // Carrier
    // ------------------------------------------------------------------
    // A misaligned entry is the aligned carrier with its phase held at pi
    // for the first quarter bit, so it enters on a negative half-wave and
    // its first rising edge is the mid-bit edge of the first idle 0-bit.
    task automatic send_burst(input bit range, input bit aligned);
        send_burst_until(range, aligned, 2, GAP_NS);
    endtask

    // The carrier runs on for tail 1-bits after the last sent bit, then
    // stays off for gap ns.
    task automatic send_burst_until(input bit range, input bit aligned, input int tail, input real gap);
        int  steps;
        int  expected_edges;
        real phase;
        real base;

        repeat (tail) sent.push_back(1'b1);
        for (int f = 0; f <= 2 * frame_start.size(); f++)
            region_failed.push_back(1'b0);
        if (!aligned && sent[0]) begin
            $display("error: %s: a misaligned entry needs an idle 0-bit first", scenario);
            $fatal(1);
        end

        range_5m     = range;
        bit_ns       = range ? 400.0 : 200.0;
        steps        = int'(bit_ns / STEP);
        burst_t0     = $realtime;
        valid_before  = 1'b0;
        settled_edges = 0;
        t_first_edge  = -1.0;
        active        = 1'b1;
        base          = 0.0;
        // The limiter interpolates a crossing from the last change of rf_in,
        // so the entry sample must change it, or the first edge is lost.
        if (rf_in == AMPLITUDE * $sin(aligned ? 0.0 : PI)) begin
            $display("error: %s: rf_in does not change at the carrier entry", scenario);
            $fatal(1);
        end
        rf_in = AMPLITUDE * $sin(aligned ? 0.0 : PI);

        foreach (sent[b]) begin
            for (int k = 1; k <= steps; k++) begin
                #(STEP);
                phase = base + (sent[b] ? 2.0 : 4.0) * PI * k / steps;
                if (!aligned && b == 0 && phase < PI)
                    phase = PI;
                rf_in = AMPLITUDE * $sin(phase);
            end
            base = base + (sent[b] ? 2.0 : 4.0) * PI;
        end

        #(gap);

        // cd gates the edges of the first two bits while it rises. From bit 2
        // on every bit has one edge, less the first 1-bit's edge when the
        // first edge came mid-bit, because the monoflop then realigns there.
        expected_edges = sent.size() - 2;
        if (t_first_edge - burst_t0 - bit_ns * $floor((t_first_edge - burst_t0) / bit_ns) > bit_ns / 4.0)
            expected_edges = expected_edges - 1;
        if (t_first_edge < 0.0 || settled_edges != expected_edges)
            fail("clk edges from bit 2 on", $sformatf("%0d", expected_edges), $sformatf("%0d", settled_edges));
        active         = 1'b0;
        scenario_bits  = scenario_bits + sent.size();
        scenario_words = scenario_words + expected.size();
        finish_burst();
    endtask

    // ------------------------------------------------------------------
    // Checks after every clk edge
    // ------------------------------------------------------------------
    // Edge j falls in sent bit j and samples bit j - 1. Frame f has its
    // start bit at s, so locked is expected after edges s + 1 to
    // s + 8 * WORDS + 1 and word k after edge s + 8 * (k + 1) + 1.
    task automatic check_edge(input int j);
        int current;
        int done;
        int index;
        int region;
        int s;
        bit want_locked;

        current = -1;
        done    = 0;
        index   = -1;
        foreach (frame_start[f]) begin
            s = frame_start[f];
            if (j >= s + 1 && j <= s + 8 * WORDS + 1)
                current = f;
            if (j > s + 8 * WORDS + 1)
                done = done + 1;
            for (int k = 0; k < WORDS; k++)
                if (j == s + 8 * (k + 1) + 1)
                    index = f * WORDS + k;
        end
        want_locked = current >= 0;
        region      = want_locked ? 2 * current + 1 : 2 * done;

        // locked, one failure a region at most
        if (locked !== want_locked && !region_failed[region]) begin
            region_failed[region] = 1'b1;
            if (want_locked)
                fail($sformatf("locked in frame %0d at bit %0d", current, j), "1", $sformatf("%b", locked));
            else if (done == 0)
                fail($sformatf("locked while idle at bit %0d", j), "0", $sformatf("%b", locked));
            else
                fail($sformatf("locked after frame %0d at bit %0d", done - 1, j), "0", $sformatf("%b", locked));
        end

        // word_valid and word
        if (word_valid === 1'b1) begin
            if (index >= 0) begin
                delivered[index] = 1'b1;
                if (word !== expected[index])
                    fail($sformatf("frame %0d word %0d", index / WORDS, index % WORDS),
                         $sformatf("8'h%h", expected[index]), $sformatf("8'h%h", word));
            end else if (valid_before)
                fail($sformatf("word_valid width at bit %0d", j), "1 cycle", "more");
            else if (want_locked)
                fail($sformatf("word_valid in frame %0d at bit %0d", current, j), "0", "1");
            else
                fail($sformatf("word_valid outside a frame at bit %0d", j), "0", "1");
        end else if (word_valid !== 1'b0)
            fail($sformatf("word_valid at bit %0d", j), "0 or 1", $sformatf("%b", word_valid));
        valid_before = word_valid === 1'b1;
    endtask

    // Words that never came with word_valid, and locked once the carrier is off
    task automatic finish_burst();
        int last;
        foreach (expected[index])
            if (!delivered[index])
                fail($sformatf("frame %0d word %0d not delivered", index / WORDS, index % WORDS),
                     $sformatf("8'h%h", expected[index]), "none");
        last = 2 * frame_start.size();
        if (locked !== 1'b0 && !region_failed[last]) begin
            region_failed[last] = 1'b1;
            fail("locked after the carrier stopped", "0", $sformatf("%b", locked));
        end
    endtask

    // Outputs are read 1 ns after the edge, so a check sees what that edge registered.
    real t_edge;
    int  edge_bit;
    always @(posedge clk) begin
        t_edge = $realtime;
        #(1.0);
        scenario_edges = scenario_edges + 1;
        edge_bit       = int'($floor((t_edge - burst_t0) / bit_ns));
        if (active && t_first_edge < 0.0)
            t_first_edge = t_edge;
        if (active && edge_bit >= 2)
            settled_edges = settled_edges + 1;
        if (active)
            check_edge(edge_bit);
        else
            fail("clk edge", "none while the carrier is off", $sformatf("edge at %0.1f ns", t_edge));
    end

    // ------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------
    initial begin
        // Idle carrier as a finished burst leaves it, at a phase of 2 pi
        rf_in    = AMPLITUDE * $sin(2.0 * PI);
        range_5m = 1'b0;
        rst_n    = 1'b0;
        active   = 1'b0;
        failures = 0;
        seed     = SEED;
        bit_ns   = 200.0;

        // 1. aligned entry
        begin_scenario("aligned");
        begin_burst();
        add_idle(6);
        pending = '{8'h1d, 8'hc6, 8'h72, 8'he9};
        add_frame();
        send_burst(1'b0, 1'b1);
        end_scenario();

        // 2. misaligned entry
        begin_scenario("misaligned");
        begin_burst();
        add_idle(6);
        pending = '{8'hc1, 8'h5b, 8'h0f, 8'h96};
        add_frame();
        send_burst(1'b0, 1'b0);
        end_scenario();

        // 3. two frames without reset
        // The first frame ends in four 1-bits, which must not count toward the next preamble.
        begin_scenario("back_to_back");
        begin_burst();
        add_idle(6);
        pending = '{8'h12, 8'h34, 8'h56, 8'h0f};
        add_frame();
        pending = '{8'h9b, 8'hd0, 8'h2e, 8'h71};
        add_frame();
        send_burst(1'b0, 1'b0);
        end_scenario();

        begin_scenario("idle_between");
        begin_burst();
        add_idle(6);
        pending = '{8'h69, 8'hb4, 8'h01, 8'h80};
        add_frame();
        add_idle(3);
        pending = '{8'h4c, 8'h33, 8'hfe, 8'h07};
        add_frame();
        send_burst(1'b0, 1'b1);
        end_scenario();

        // 4. false preambles in the payload
        begin_scenario("false_preamble");
        begin_burst();
        add_idle(6);
        pending = '{8'hf2, 8'h1f, 8'h0a, 8'h78};
        add_frame();
        pending = '{8'hff, 8'hf0, 8'h7e, 8'h1f};
        add_frame();
        send_burst(1'b0, 1'b0);
        end_scenario();

        // 5. random payloads, 0 to 3 idle bits between frames
        begin_scenario("random");
        for (int burst = 0; burst < 2; burst++) begin
            begin_burst();
            add_idle(6);
            for (int f = 0; f < 4; f++) begin
                if (f > 0)
                    add_idle($unsigned($random(seed)) % 4);
                add_random_frame();
            end
            send_burst(1'b0, burst[0]);
        end
        end_scenario();

        // 6. carrier lost inside the third word, then a new frame
        // Without the clear the new burst's idle bits would complete the cut word.
        begin_scenario("fade");
        begin_burst();
        add_idle(6);
        pending = '{8'h5a, 8'hc3, 8'h96, 8'h3c};
        add_cut_frame(19);
        send_burst_until(1'b0, 1'b1, 0, 4.0 * GAP_NS);
        begin_burst();
        add_idle(6);
        pending = '{8'h81, 8'h7e, 8'he4, 8'h27};
        add_frame();
        send_burst(1'b0, 1'b0);
        end_scenario();

        // 7. 5 MHz range at 2.5 Mbps
        begin_scenario("range_5m");
        begin_burst();
        add_idle(6);
        pending = '{8'he7, 8'h18, 8'hf4, 8'h0d};
        add_frame();
        add_idle(2);
        add_random_frame();
        send_burst(1'b1, 1'b0);
        end_scenario();

        $display("failures = %0d", failures);
        $finish;
    end

    // Simulation end bound
    initial begin
        #(LIMIT_NS);
        $display("error: simulation reached %0.0f ns before the last scenario", LIMIT_NS);
        $fatal(1);
    end

endmodule
