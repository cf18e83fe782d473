// ----------------------------------------------------------------------
// counter_cosim.sv  Counter wrapper for d_cosim in the testmode bench
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim maps one input and one output vector onto the module's ports,
// first element to the most significant bit. The window and limits are
// set by the bench when it compiles this wrapper (iverilog -P).
module counter_cosim #(
    parameter int WINDOW   = 2100,
    parameter int LIMIT_LO = 0,
    parameter int LIMIT_HI = 65535
) (
    input  logic [3:0]  pins_in,
    output logic [17:0] pins_out
);

    logic [15:0] count;
    logic        done;
    logic        pass;

    tatune_counter counter (
        .clk      (pins_in[3]),
        .rst_n    (pins_in[2]),
        .start    (pins_in[1]),
        .osc      (pins_in[0]),
        .window   (16'(WINDOW)),
        .limit_lo (16'(LIMIT_LO)),
        .limit_hi (16'(LIMIT_HI)),
        .count    (count),
        .done     (done),
        .pass     (pass)
    );

    assign pins_out = {done, pass, count};

endmodule
