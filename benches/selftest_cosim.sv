// Self-test co-simulation wrapper
`timescale 1ns / 1ps

// d_cosim maps its node lists onto these vectors MSB first:
// inputs {clk, rst_n, test, bit_in, shift}, outputs {sdo, done, pass, count[12:0]}
module selftest_cosim (
    input  logic [4:0]  inputs,
    output logic [15:0] outputs
);

    logic sdo;
    logic done;
    logic pass;

    selftest #(.COUNT_LENGTH(512)) dut (
        .clk(inputs[4]),
        .rst_n(inputs[3]),
        .test(inputs[2]),
        .bit_in(inputs[1]),
        .window_low(13'd290),
        .window_high(13'd305),
        .shift(inputs[0]),
        .sdo(sdo),
        .done(done),
        .pass(pass)
    );

    // Bring the count register out so that each clock's step can be compared with BIT
    assign outputs = {sdo, done, pass, dut.count};

endmodule
