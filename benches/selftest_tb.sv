// Self-test counter testbench
`timescale 1ns / 1ps

module selftest_tb;

    localparam int COUNT_LENGTH = 4096;
    localparam int DONE_EDGE = 2 + 64 + COUNT_LENGTH;
    localparam int RESULT_BITS = 14;
    localparam int RESET_CLOCKS = 16;
    localparam int HOLD_CLOCKS = 16;
    localparam int DROP_EDGE = 1000;
    localparam int PARTIAL_READ = 5;
    localparam real HALF_PERIOD = 1000.0 / 10.24 / 2.0;

    // Reset is asserted and test is high from time zero, so no clock with test low
    // can clear a register that the reset branch leaves out.
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test = 1'b1;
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
    string scenario = "power-up reset";
    int expected_count;
    int expected_pass;
    int low;
    int high;
    int failures = 0;
    int unknown = 0;
    int done_edge;
    int serial_count;
    int serial_pass;
    int first_done_edge;
    int first_count;
    int first_pass;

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

    function automatic logic cleared();
        return unknown_outputs() == 0 && done === 1'b0 && pass === 1'b0 && sdo === 1'b0;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s, %s: %s at %0t", name, scenario, what, $time);
    endtask

    task automatic begin_scenario(input string title);
        scenario = title;
        $display("%s: %s", name, scenario);
    endtask

    // Assert reset away from any clock edge and check that it acts at once
    task automatic reset_now();
        @(posedge clk);
        #(HALF_PERIOD / 2.0);
        rst_n = 1'b0;
        #1;
        if (!cleared())
            fail($sformatf("outputs not cleared by reset (sdo %b done %b pass %b)", sdo, done, pass));
    endtask

    // Release at a falling edge, so the next rising edge is edge 1
    task automatic release_reset();
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // Drive BIT up to the done edge, counting unknown outputs at every clock
    task automatic count_to_done(input int first_edge, input logic all_ones);
        done_edge = -1;
        for (int edge_number = first_edge; edge_number <= DONE_EDGE; edge_number++) begin
            bit_in = all_ones ? 1'b1 : bits[edge_number - 1];
            @(negedge clk);
            unknown += unknown_outputs();
            if (done === 1'b1 && done_edge < 0) done_edge = edge_number;
            if (done !== 1'b1 && (pass === 1'b1 || sdo === 1'b1))
                fail($sformatf("pass %b or sdo %b high before done", pass, sdo));
        end
        bit_in = 1'b0;
        if (done_edge != DONE_EDGE)
            fail($sformatf("done rose at edge %0d, not %0d", done_edge, DONE_EDGE));
    endtask

    // Shift out the count and the pass flag, MSB first
    task automatic read_result(input int count, input int flag);
        if (pass !== 1'(flag)) fail($sformatf("pass %b, expected %0d", pass, flag));
        serial_count = 0;
        serial_pass = 0;
        for (int k = 0; k < RESULT_BITS; k++) begin
            unknown += unknown_outputs();
            if (k < RESULT_BITS - 1) serial_count = serial_count * 2 + int'(sdo === 1'b1);
            else serial_pass = int'(sdo === 1'b1);
            shift = 1'b1;
            @(negedge clk);
            if (done !== 1'b1 || pass !== 1'(flag)) fail("done or pass wrong while shifting");
        end
        shift = 1'b0;
        if (sdo !== 1'b0) fail("sdo not low after the result");
        if (serial_count != count)
            fail($sformatf("count %0d shifted out, expected %0d", serial_count, count));
        if (serial_pass != flag)
            fail($sformatf("pass flag %0d shifted out, expected %0d", serial_pass, flag));
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        if (!$value$plusargs("name=%s", name)) $fatal(1, "no +name");
        if (!$value$plusargs("bits=%s", path)) $fatal(1, "no +bits");
        if (!$value$plusargs("count=%d", expected_count)) $fatal(1, "no +count");
        if (!$value$plusargs("pass=%d", expected_pass)) $fatal(1, "no +pass");
        if (!$value$plusargs("low=%d", low)) $fatal(1, "no +low");
        if (!$value$plusargs("high=%d", high)) $fatal(1, "no +high");
        if (low >= high) $fatal(1, "%s: window %0d to %0d cannot be reversed", name, low, high);
        foreach (bits[k]) bits[k] = 1'bx;
        $readmemb(path, bits);
        foreach (bits[k])
            if ($isunknown(bits[k])) $fatal(1, "%s: bit %0d missing from %s", name, k, path);
        window_low = 13'(low);
        window_high = 13'(high);

        // Count from the power-up reset with test high throughout
        begin_scenario("power-up reset");
        repeat (RESET_CLOCKS) @(negedge clk);
        if (!cleared())
            fail($sformatf("outputs not cleared by reset (sdo %b done %b pass %b)", sdo, done, pass));
        rst_n = 1'b1;
        count_to_done(1, 1'b0);
        first_done_edge = done_edge;
        read_result(expected_count, expected_pass);
        first_count = serial_count;
        first_pass = serial_pass;

        // Drop test mid-count, then raise it again without a reset. Test changes at a
        // falling edge here, so its missing synchroniser does not matter. The first
        // rising edge that sees test high starts the settle, as edge 3 does after
        // release, and BIT is held high while test is low to show that nothing counts.
        begin_scenario("test low mid-count");
        reset_now();
        release_reset();
        for (int edge_number = 1; edge_number < DROP_EDGE; edge_number++) begin
            bit_in = bits[edge_number - 1];
            @(negedge clk);
            unknown += unknown_outputs();
        end
        test = 1'b0;
        bit_in = 1'b1;
        repeat (HOLD_CLOCKS) begin
            @(negedge clk);
            if (!cleared())
                fail($sformatf("outputs not cleared while test is low (sdo %b done %b pass %b)",
                               sdo, done, pass));
        end
        test = 1'b1;
        count_to_done(3, 1'b0);
        read_result(expected_count, expected_pass);

        // Hold shift high from reset through done and the read
        begin_scenario("shift high before done");
        reset_now();
        shift = 1'b1;
        release_reset();
        count_to_done(1, 1'b0);
        read_result(expected_count, expected_pass);

        // Reset part way through the read, with shift still high
        begin_scenario("reset while shifting");
        reset_now();
        release_reset();
        count_to_done(1, 1'b0);
        serial_count = 0;
        for (int k = 0; k < PARTIAL_READ; k++) begin
            serial_count = serial_count * 2 + int'(sdo === 1'b1);
            shift = 1'b1;
            @(negedge clk);
        end
        if (serial_count != expected_count >> (RESULT_BITS - 1 - PARTIAL_READ))
            fail($sformatf("first %0d bits read %0d", PARTIAL_READ, serial_count));
        reset_now();
        repeat (HOLD_CLOCKS) begin
            @(negedge clk);
            if (!cleared()) fail("outputs not cleared while reset is held");
        end
        shift = 1'b0;

        // Reverse the window, which no count can pass
        begin_scenario("window_low above window_high");
        window_low = 13'(high);
        window_high = 13'(low);
        release_reset();
        count_to_done(1, 1'b0);
        read_result(expected_count, 0);

        // Count a one at every edge, in a window of that count alone
        begin_scenario("all ones");
        window_low = 13'(COUNT_LENGTH);
        window_high = 13'(COUNT_LENGTH);
        reset_now();
        release_reset();
        count_to_done(1, 1'b1);
        read_result(COUNT_LENGTH, 1);

        // Reset again in the middle of a clock while the result is held
        begin_scenario("reset with the result held");
        reset_now();

        $display("result name=%s count=%0d pass=%0d done_edge=%0d failures=%0d unknown=%0d",
                 name, first_count, first_pass, first_done_edge, failures, unknown);
        $finish;
    end

endmodule
