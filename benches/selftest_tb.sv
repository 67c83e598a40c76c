// Self-test counter testbench
`timescale 1ns / 1ps

module selftest_tb;

    localparam int COUNT_LENGTH = 4096;
    localparam int DONE_EDGE = 2 + 64 + COUNT_LENGTH;
    localparam int RESULT_BITS = 14;
    localparam int RESET_CLOCKS = 16;
    localparam real HALF_PERIOD = 1000.0 / 10.24 / 2.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic test = 1'b0;
    logic bit_in = 1'b0;
    logic [12:0] window_low = '0;
    logic [12:0] window_high = '0;
    logic shift = 1'b0;
    logic sdo;
    logic done;
    logic pass;

    logic bits [DONE_EDGE];
    string name;
    string path;
    int expected_count;
    int expected_pass;
    int low;
    int high;
    int failures = 0;
    int unknown = 0;
    int done_edge = -1;
    int serial_count;
    int serial_pass;

    selftest #(.COUNT_LENGTH(COUNT_LENGTH)) dut (
        .clk(clk),
        .rst_n(rst_n),
        .test(test),
        .bit_in(bit_in),
        .window_low(window_low),
        .window_high(window_high),
        .shift(shift),
        .sdo(sdo),
        .done(done),
        .pass(pass)
    );

    always #(HALF_PERIOD) clk = ~clk;

    function automatic int unknown_outputs();
        return int'($isunknown(sdo)) + int'($isunknown(done)) + int'($isunknown(pass));
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s: %s at %0t", name, what, $time);
    endtask

    // Assert reset away from any clock edge and check that it acts at once
    task automatic reset_now();
        @(posedge clk);
        #(HALF_PERIOD / 2.0);
        rst_n = 1'b0;
        #1;
        if (unknown_outputs() != 0 || done !== 1'b0 || pass !== 1'b0 || sdo !== 1'b0)
            fail($sformatf("outputs not cleared by reset (sdo %b done %b pass %b)", sdo, done, pass));
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        if (!$value$plusargs("name=%s", name)) $fatal(1, "no +name");
        if (!$value$plusargs("bits=%s", path)) $fatal(1, "no +bits");
        if (!$value$plusargs("count=%d", expected_count)) $fatal(1, "no +count");
        if (!$value$plusargs("pass=%d", expected_pass)) $fatal(1, "no +pass");
        if (!$value$plusargs("low=%d", low)) $fatal(1, "no +low");
        if (!$value$plusargs("high=%d", high)) $fatal(1, "no +high");
        foreach (bits[k]) bits[k] = 1'bx;
        $readmemb(path, bits);
        foreach (bits[k])
            if ($isunknown(bits[k])) $fatal(1, "%s: bit %0d missing from %s", name, k, path);
        window_low = 13'(low);
        window_high = 13'(high);

        // Reset test with test low: every output known after release
        $display("%s: reset test", name);
        repeat (3) @(posedge clk);
        reset_now();
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (RESET_CLOCKS) begin
            @(negedge clk);
            unknown += unknown_outputs();
            if (done !== 1'b0) fail("done high before any test");
        end

        // Test mode from reset release
        $display("%s: counting %0d clocks", name, COUNT_LENGTH);
        reset_now();
        test = 1'b1;
        @(negedge clk);
        rst_n = 1'b1;
        for (int edge_number = 1; edge_number <= DONE_EDGE; edge_number++) begin
            bit_in = bits[edge_number - 1];
            @(negedge clk);
            if (unknown_outputs() != 0) fail("output unknown while counting");
            if (done === 1'b1 && done_edge < 0) done_edge = edge_number;
        end
        bit_in = 1'b0;
        if (done_edge != DONE_EDGE)
            fail($sformatf("done rose at edge %0d, not %0d", done_edge, DONE_EDGE));
        if (pass !== 1'(expected_pass))
            fail($sformatf("pass %b, expected %0d", pass, expected_pass));

        // Shift out the count and the pass flag, MSB first
        serial_count = 0;
        for (int k = 0; k < RESULT_BITS; k++) begin
            if (k < RESULT_BITS - 1) serial_count = serial_count * 2 + int'(sdo);
            else serial_pass = int'(sdo);
            shift = 1'b1;
            @(negedge clk);
            if (done !== 1'b1 || pass !== 1'(expected_pass)) fail("done or pass wrong while shifting");
        end
        shift = 1'b0;
        if (sdo !== 1'b0) fail("sdo not low after the result");
        if (serial_count != expected_count)
            fail($sformatf("count %0d shifted out, expected %0d", serial_count, expected_count));
        if (serial_pass != expected_pass)
            fail($sformatf("pass flag %0d shifted out, expected %0d", serial_pass, expected_pass));

        // Reset again in the middle of a clock while the result is held
        reset_now();

        $display("result name=%s count=%0d pass=%0d done_edge=%0d failures=%0d unknown=%0d",
                 name, serial_count, serial_pass, done_edge, failures, unknown);
        $finish;
    end

endmodule
