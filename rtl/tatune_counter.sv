// ----------------------------------------------------------------------
// tatune_counter.sv  Slicer cycle counter for the production test
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module tatune_counter #(
    parameter int WINDOW_BITS = 16,
    parameter int COUNT_BITS  = 16
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic                   osc,
    input  logic [WINDOW_BITS-1:0] window,
    input  logic [COUNT_BITS-1:0]  limit_lo,
    input  logic [COUNT_BITS-1:0]  limit_hi,
    output logic [COUNT_BITS-1:0]  count,
    output logic                   done,
    output logic                   pass
);

    // osc synchroniser and edge register
    // osc is asynchronous to clk, so only sync[1] and later are used.
    logic [2:0] sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sync <= '0;
        else
            sync <= {sync[1:0], osc};
    end

    logic rising;
    assign rising = sync[1] & ~sync[2];

    // start edge
    // A window begins on the rising edge of start, so a tester that holds
    // start high gets one window and a done that stays asserted.
    logic start_last;
    logic begin_window;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            start_last <= 1'b0;
        else
            start_last <= start;
    end

    assign begin_window = start & ~start_last;

    // window and count
    logic [WINDOW_BITS-1:0] remaining;
    logic                   busy;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            remaining <= '0;
            count     <= '0;
            done      <= 1'b0;
        end else if (begin_window && !busy) begin
            busy      <= (window != '0);
            remaining <= window;
            count     <= '0;
            done      <= (window == '0);
        end else if (busy) begin
            // the count saturates rather than wrapping into the limits
            if (rising && count != '1)
                count <= count + 1'b1;
            remaining <= remaining - 1'b1;
            if (remaining == 1) begin
                busy <= 1'b0;
                done <= 1'b1;
            end
        end
    end

    // verdict
    assign pass = done && (count >= limit_lo) && (count <= limit_hi);

endmodule
