// Molvex self-test counter

// Clock edges are numbered from the first rising clk after rst_n rises. The
// synchroniser releases the logic at edge 2. In test mode the settle phase takes
// edges 3 to 66, BIT is counted as sampled at edges 67 to 66 + COUNT_LENGTH, and done
// and pass are registered at that last edge, exactly 2 + 64 + COUNT_LENGTH clocks
// after release.
module selftest #(
    parameter int COUNT_LENGTH = 4096,
    parameter int SETTLE_LENGTH = 64
) (
    input  logic        clk,
    input  logic        rst_n,
    // test has no synchroniser, so the tester must change it while rst_n is low
    input  logic        test,
    input  logic        bit_in,
    input  logic [12:0] window_low,
    input  logic [12:0] window_high,
    input  logic        shift,
    output logic        sdo,
    output logic        done,
    output logic        pass
);

    localparam int WIDTH = 13;
    localparam int RESULT_WIDTH = WIDTH + 1;

    typedef enum logic [1:0] {
        SETTLING,
        COUNTING,
        FINISHED
    } phase_t;

    logic [1:0] reset_sync;
    logic reset_n;
    phase_t phase;
    logic [WIDTH-1:0] timer;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;
    logic in_window;
    logic [RESULT_WIDTH-1:0] result;

    // Release reset through two flops
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Compare the final count with the window
    assign count_next = count + {{(WIDTH - 1){1'b0}}, bit_in};
    assign in_window = (count_next >= window_low) && (count_next <= window_high);

    // Settle, count, hold the result
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase <= SETTLING;
            timer <= '0;
            count <= '0;
            done <= 1'b0;
            pass <= 1'b0;
            result <= '0;
        end else if (!test) begin
            phase <= SETTLING;
            timer <= '0;
            count <= '0;
            done <= 1'b0;
            pass <= 1'b0;
            result <= '0;
        end else begin
            case (phase)
                SETTLING: begin
                    if (timer == WIDTH'(SETTLE_LENGTH - 1)) begin
                        phase <= COUNTING;
                        timer <= '0;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                COUNTING: begin
                    count <= count_next;
                    if (timer == WIDTH'(COUNT_LENGTH - 1)) begin
                        phase <= FINISHED;
                        done <= 1'b1;
                        pass <= in_window;
                        result <= {count_next, in_window};
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                default: begin
                    if (shift) result <= {result[RESULT_WIDTH-2:0], 1'b0};
                end
            endcase
        end
    end

    // Send the count MSB first, then the pass flag
    assign sdo = result[RESULT_WIDTH-1];

endmodule
