// ----------------------------------------------------------------------
// tatune_counter_reset_tb.sv  Reset test of the slicer cycle counter
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module tatune_counter_reset_tb;

    localparam real CLOCK_PERIOD = 50.0;
    localparam int  ROUNDS       = 6;
    localparam int  AFTER_DONE   = 10;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start;
    logic        osc;
    logic [15:0] window;
    logic [15:0] limit_lo;
    logic [15:0] limit_hi;
    logic [15:0] count;
    logic        done;
    logic        pass;

    tatune_counter dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .osc      (osc),
        .window   (window),
        .limit_lo (limit_lo),
        .limit_hi (limit_hi),
        .count    (count),
        .done     (done),
        .pass     (pass)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    int seed    = 31;
    int unknown = 0;
    int checked = 0;
    bit armed   = 1'b0;

    // ------------------------------------------------------------------
    // Every output at every clock edge once reset is released
    // ------------------------------------------------------------------
    always @(clk) begin
        if (armed) begin
            #1;
            checked++;
            if ($isunknown(count)) begin
                unknown++;
                $display("unknown count %b at %0t", count, $time);
            end
            if ($isunknown(done)) begin
                unknown++;
                $display("unknown done %b at %0t", done, $time);
            end
            if ($isunknown(pass)) begin
                unknown++;
                $display("unknown pass %b at %0t", pass, $time);
            end
        end
    end

    // a bit that is x about a third of the time
    function automatic logic junk_bit();
        int draw;
        draw = $random(seed);
        case (draw & 3)
            0:       return 1'bx;
            1:       return 1'bz;
            default: return draw[4];
        endcase
    endfunction

    function automatic logic [15:0] junk_word();
        logic [15:0] word;
        for (int k = 0; k < 16; k++)
            word[k] = junk_bit();
        return word;
    endfunction

    task automatic scramble();
        start    = junk_bit();
        osc      = junk_bit();
        window   = junk_word();
        limit_lo = junk_word();
        limit_hi = junk_word();
    endtask

    // ------------------------------------------------------------------
    // Rounds: junk, reset, one whole window with known inputs
    // ------------------------------------------------------------------
    initial begin
        int length;

        rst_n = 1'bx;
        for (int round = 0; round < ROUNDS; round++) begin
            // the first round starts from power-up, later ones reset a busy counter
            repeat (3 + ($unsigned($random(seed)) % 8)) begin
                @(negedge clk);
                scramble();
            end
            #($unsigned($random(seed)) % 40);
            armed = 1'b0;
            rst_n = 1'b0;
            repeat (2) begin
                @(negedge clk);
                scramble();
            end

            // release between edges with known inputs from here on
            @(negedge clk);
            length   = 20 + ($unsigned($random(seed)) % 60);
            window   = length;
            limit_lo = $random(seed);
            limit_hi = $random(seed);
            osc      = 1'b0;
            start    = 1'b0;
            rst_n    = 1'b1;
            armed    = 1'b1;
            @(negedge clk);
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            for (int cycle = 0; cycle < length + AFTER_DONE; cycle++) begin
                @(negedge clk);
                osc = $random(seed);
            end

            // leave the counter busy for the next round's reset
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            rst_n = 1'b1;
            repeat (5) @(negedge clk);
        end
        armed = 1'b0;

        $display("edges_checked = %0d", checked);
        $display("unknown_outputs = %0d", unknown);
        $display("reset test finished");
        $finish;
    end

endmodule
