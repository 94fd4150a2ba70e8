// ------------------------------------------------------------------
// tb_fskd_sync_reset.sv  unknown word logic outputs after reset
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_fskd_sync_reset;

    localparam int CYCLES = 4;

    logic       clk;
    logic       rst_n;
    logic       cd;
    logic       data;
    logic       locked;
    logic [7:0] word;
    logic       word_valid;
    int         unknown;

    fskd_sync #(.WORDS(4)) dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .cd        (cd),
        .data      (data),
        .locked    (locked),
        .word      (word),
        .word_valid(word_valid)
    );

    function automatic int count_unknown(input logic [9:0] bits);
        int count = 0;
        foreach (bits[i])
            if ($isunknown(bits[i]))
                count++;
        return count;
    endfunction

    task automatic check(input string when);
        int count;
        count = count_unknown({locked, word, word_valid});
        if (count > 0)
            $display("fail reset: unknown output bits %s, expected none, got locked %b word %b word_valid %b",
                     when, locked, word, word_valid);
        unknown = unknown + count;
    endtask

    // ------------------------------------------------------------------
    // Reset held from time 0, then released
    // ------------------------------------------------------------------
    // rst_n is driven from an initial block, not a declaration, because
    // the reset flops respond to its falling edge from x at time 0.
    initial begin
        unknown = 0;
        clk     = 1'b0;
        data    = 1'bx;
        rst_n   = 1'b0;
        cd      = 1'b1;

        #(50.0);
        check("in reset without a clock");

        #(50.0);
        rst_n = 1'b1;
        data  = 1'b0;
        repeat (CYCLES) begin
            #(100.0) clk = 1'b1;
            #(100.0) clk = 1'b0;
        end
        check($sformatf("after %0d clocks with data 0", CYCLES));

        $display("reset_x = %0d", unknown);
        $finish;
    end

    // Simulation end bound
    initial begin
        #(10000.0);
        $display("error: reset test reached 10000 ns");
        $fatal(1);
    end

endmodule
