// ----------------------------------------------------------------------
// tatune_counter_tb.sv  Self-checking bench of the slicer cycle counter
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

// The osc frequencies are the ideal ladder model's test-mode frequencies for
// edges across the edge row's window (0.96 to 1.04 MHz) and beyond it. This
// bench has no process corner, so it gets no corner's transistor models: it
// covers the window that every corner's tuned edge must fall in, and the
// transistor slicer drives the counter at each corner in the testmode bench.

module tatune_counter_tb;

    localparam real CLOCK_PERIOD = 50.0;
    localparam int  HOLD_CYCLES  = 8;
    localparam int  LEAD_CYCLES  = 2;

    // ------------------------------------------------------------------
    // Counter and clock
    // ------------------------------------------------------------------
    logic        clk      = 1'b0;
    logic        rst_n    = 1'b0;
    logic        start    = 1'b0;
    logic        osc      = 1'b0;
    logic [15:0] window   = '0;
    logic [15:0] limit_lo = '0;
    logic [15:0] limit_hi = '0;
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

    // ------------------------------------------------------------------
    // Case data
    // ------------------------------------------------------------------
    int      file;
    int      failures    = 0;
    int      cases_run   = 0;
    real     worst_error = 0.0;
    longint  rise_ps[];
    longint  fall_ps[];

    task automatic fail(input int index, input string what);
        $display("FAIL case %0d: %s", index, what);
        failures++;
    endtask

    // edges are in ps from the origin, so delays never accumulate rounding
    task automatic drive_osc(input realtime origin);
        for (int k = 0; k < rise_ps.size(); k++) begin
            #(rise_ps[k] / 1000.0 - ($realtime - origin)) osc = 1'b1;
            #(fall_ps[k] / 1000.0 - ($realtime - origin)) osc = 1'b0;
        end
    endtask

    // ------------------------------------------------------------------
    // Limits exactly at, one below and one above the count
    // ------------------------------------------------------------------
    task automatic check_limits(input int index);
        int c = count;
        int lo[6];
        int hi[6];
        bit expected[6];
        lo = '{c - 1, c,     c + 1, 0,     0,     0};
        hi = '{65535, 65535, 65535, c - 1, c,     c + 1};
        expected = '{1'b1, 1'b1, 1'b0, 1'b0, 1'b1, 1'b1};
        for (int k = 0; k < 6; k++) begin
            if (lo[k] < 0 || lo[k] > 65535 || hi[k] < 0 || hi[k] > 65535)
                continue;
            limit_lo = lo[k];
            limit_hi = hi[k];
            #1;
            if (pass !== expected[k])
                fail(index, $sformatf("pass %b with count %0d, limit_lo %0d, limit_hi %0d", pass, c, lo[k], hi[k]));
        end
    endtask

    // ------------------------------------------------------------------
    // One case: start, window, count, done and pass
    // ------------------------------------------------------------------
    task automatic run_case(input int index);
        int      length, lo, hi, expect_pass, restart_at, edges, cycles, held;
        longint  rise, fall;
        real     frequency, expected, error;
        realtime origin;

        if ($fscanf(file, "%d %d %d %d %d %f %d", length, lo, hi, expect_pass, restart_at, frequency, edges) != 7) begin
            fail(index, "unreadable case header in the vector file");
            return;
        end
        rise_ps = new[edges];
        fall_ps = new[edges];
        for (int k = 0; k < edges; k++) begin
            if ($fscanf(file, "%d %d", rise, fall) != 2) begin
                fail(index, $sformatf("unreadable edge %0d in the vector file", k));
                return;
            end
            rise_ps[k] = rise;
            fall_ps[k] = fall;
        end

        @(negedge clk);
        origin = $realtime;
        fork
            drive_osc(origin);
        join_none

        repeat (LEAD_CYCLES) @(negedge clk);
        window   = length;
        limit_lo = lo;
        limit_hi = hi;
        // start stays high through the window and the hold, which must not
        // begin a second window, unless the case pulses it again mid-window
        start    = 1'b1;
        @(negedge clk);
        start    = (restart_at == 0);

        // done must rise exactly WINDOW cycles after the cycle that loads it
        cycles = 0;
        while (!done && cycles <= length + 4) begin
            if (pass !== 1'b0)
                fail(index, $sformatf("pass %b before done, cycle %0d", pass, cycles));
            @(negedge clk);
            cycles++;
            if (restart_at != 0)
                start = (cycles == restart_at);
        end
        if (done !== 1'b1)
            fail(index, $sformatf("done never rose within %0d cycles", length + 4));
        else if (cycles != length)
            fail(index, $sformatf("done rose %0d cycles after start, window %0d", cycles, length));

        expected = length * frequency * CLOCK_PERIOD * 1e-9;
        error    = count - expected;
        if (error > 1.0 || error < -1.0)
            fail(index, $sformatf("count %0d against %.3f expected", count, expected));
        if ((error < 0 ? -error : error) > worst_error)
            worst_error = error < 0 ? -error : error;

        if (pass !== (count >= lo && count <= hi))
            fail(index, $sformatf("pass %b with count %0d between %0d and %0d", pass, count, lo, hi));
        if (pass !== expect_pass[0])
            fail(index, $sformatf("pass %b, the frequency should give %0d", pass, expect_pass));

        $display("case %0d window %0d frequency_hz %.4f count %0d expected %.4f error %.4f cycles %0d pass %0d",
                 index, length, frequency, count, expected, error, cycles, pass);

        // the result holds while osc runs on
        held = count;
        repeat (HOLD_CYCLES) begin
            @(negedge clk);
            if (done !== 1'b1 || count !== held)
                fail(index, $sformatf("result moved after done: done %b, count %0d", done, count));
        end
        start = 1'b0;

        check_limits(index);
        wait fork;
        cases_run++;
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------
    initial begin
        string path;
        int    total;

        if (!$value$plusargs("vectors=%s", path)) begin
            $display("FAIL case 0: no +vectors= file given");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("FAIL case 0: cannot open %s", path);
            $fatal(1);
        end
        if ($fscanf(file, "%d", total) != 1 || total <= 0) begin
            $display("FAIL case 0: no case count in %s", path);
            $fatal(1);
        end

        // one reset at the start, so every later case is a restart
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        if (done !== 1'b0 || count !== '0 || pass !== 1'b0)
            fail(0, $sformatf("after reset: done %b, count %0d, pass %b", done, count, pass));

        for (int index = 1; index <= total; index++)
            run_case(index);
        $fclose(file);

        $display("cases = %0d", cases_run);
        $display("failures = %0d", failures);
        $display("worst_count_error = %.4f", worst_error);
        $display("counter bench finished");
        $finish;
    end

endmodule
