// ------------------------------------------------------------------
// fskd_sync.sv  frame search and word framing
// ------------------------------------------------------------------

module fskd_sync #(
    parameter int WORDS = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cd,
    input  logic       data,
    output logic       locked,
    output logic [7:0] word,
    output logic       word_valid
);

    localparam int WORD_BITS = $clog2(WORDS + 1);

    // ------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------
    logic                 in_frame;
    logic [2:0]           ones;
    logic [2:0]           bit_index;
    logic [WORD_BITS-1:0] word_index;
    logic [6:0]           shift;

    logic clear_n;
    logic start_bit;
    logic word_done;
    logic last_word;

    // No clock runs while the carrier is lost, so cd clears the state at
    // once. Its release comes at least one set-path delay before the
    // first clk edge, which the flow times as recovery.
    assign clear_n = rst_n && cd;

    // The first preamble bit may get no clock, so four 1-bits are enough.
    assign start_bit = !in_frame && !data && ones == 3'd4;
    assign word_done = in_frame && bit_index == 3'd7;
    assign last_word = word_done && word_index == WORD_BITS'(WORDS - 1);

    // ------------------------------------------------------------------
    // Preamble search
    // ------------------------------------------------------------------
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            ones <= '0;
        else if (in_frame || !data)
            ones <= '0;
        else if (ones != 3'd4)
            ones <= ones + 3'd1;
    end

    // ------------------------------------------------------------------
    // Frame and word counters
    // ------------------------------------------------------------------
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            in_frame   <= 1'b0;
            bit_index  <= '0;
            word_index <= '0;
        end else if (start_bit) begin
            in_frame   <= 1'b1;
            bit_index  <= '0;
            word_index <= '0;
        end else if (in_frame) begin
            bit_index <= bit_index + 3'd1;
            if (word_done)
                word_index <= word_index + WORD_BITS'(1);
            if (last_word)
                in_frame <= 1'b0;
        end
    end

    // ------------------------------------------------------------------
    // Shift register, MSB first
    // ------------------------------------------------------------------
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            shift      <= '0;
            word       <= '0;
            word_valid <= 1'b0;
        end else begin
            word_valid <= word_done;
            if (in_frame)
                shift <= {shift[5:0], data};
            if (word_done)
                word <= {shift, data};
        end
    end

    // locked stays high through the last word's word_valid cycle.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            locked <= 1'b0;
        else
            locked <= start_bit || in_frame;
    end

endmodule
