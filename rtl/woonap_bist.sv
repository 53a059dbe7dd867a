// March C- self-test controller for the Woonap macro, on the VDDH clock.
module woonap_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,

    // MACRO PINS
    output logic        mem_ce,
    output logic        mem_we,
    output logic [3:0]  mem_address,
    output logic [15:0] mem_data,
    input  logic [15:0] mem_q,

    // RESULT
    output logic        done,
    output logic        pass,
    output logic [3:0]  fail_address,
    output logic [2:0]  fail_element,     // March element, 0 to 5
    output logic        fail_background   // 0 solid, 1 checkerboard
);

    typedef enum logic [1:0] {IDLE, RUN, FLUSH, DONE} state_t;

    localparam logic [2:0] LAST_ELEMENT = 3'd5;

    // RESET
    // Reset is asserted asynchronously, so the macro sees CE low at once even
    // with CLK stopped, and released through two flops on the rising edge.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // SEQUENCE STATE
    state_t     state;
    logic       background;
    logic [2:0] element;
    logic [3:0] address;
    logic       second;                   // write half of a read-write pair

    // ELEMENT DECODE
    // M0 up w0, M1 up r0 w1, M2 up r1 w0, M3 down r0 w1, M4 down r1 w0, M5 up r0
    function automatic logic descends(input logic [2:0] index);
        return (index == 3'd3) || (index == 3'd4);
    endfunction

    logic        descending;
    logic        paired;
    logic        reading;
    logic        value;
    logic        address_done;
    logic        next_descending;
    logic [15:0] pattern;

    assign descending = descends(element);
    assign paired = (element != 3'd0) && (element != LAST_ELEMENT);
    assign reading = (element != 3'd0) && !second;
    assign value = reading ? (element == 3'd2) || (element == 3'd4)
                           : (element == 3'd1) || (element == 3'd3);
    assign address_done = !paired || second;
    assign next_descending = descends(element + 3'd1);
    assign pattern = !background ? 16'h0000 : address[0] ? 16'hAAAA : 16'h5555;

    // SEQUENCER
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            background <= 1'b0;
            element <= 3'd0;
            address <= 4'd0;
            second <= 1'b0;
        end else begin
            case (state)
                IDLE, DONE: begin
                    if (start) begin
                        state <= RUN;
                        background <= 1'b0;
                        element <= 3'd0;
                        address <= 4'd0;
                        second <= 1'b0;
                    end
                end

                RUN: begin
                    if (!address_done) begin
                        second <= 1'b1;
                    end else begin
                        second <= 1'b0;
                        if (address != (descending ? 4'd0 : 4'd15)) begin
                            address <= descending ? address - 4'd1 : address + 4'd1;
                        end else if (element != LAST_ELEMENT) begin
                            element <= element + 3'd1;
                            address <= next_descending ? 4'd15 : 4'd0;
                        end else if (!background) begin
                            background <= 1'b1;
                            element <= 3'd0;
                            address <= 4'd0;
                        end else begin
                            state <= FLUSH;
                        end
                    end
                end

                // The last read is compared at this edge.
                FLUSH: state <= DONE;

                default: state <= IDLE;
            endcase
        end
    end

    // MACRO PINS
    // Launched on the falling edge, so they settle a half period ahead of the
    // rising edge at which the macro samples them.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            mem_ce <= 1'b0;
            mem_we <= 1'b0;
            mem_address <= 4'd0;
            mem_data <= 16'h0000;
        end else begin
            mem_ce <= (state == RUN);
            mem_we <= (state == RUN) && !reading;
            mem_address <= address;
            mem_data <= pattern ^ {16{value}};
        end
    end

    // READ CHECK
    // A read started at one rising edge is compared with Q at the next. The
    // expected word is the D launched with the read.
    logic        check_pending;
    logic [15:0] check_expected;
    logic [3:0]  check_address;
    logic [2:0]  check_element;
    logic        check_background;
    logic        failed;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            check_pending <= 1'b0;
            check_expected <= 16'h0000;
            check_address <= 4'd0;
            check_element <= 3'd0;
            check_background <= 1'b0;
            failed <= 1'b0;
            fail_address <= 4'd0;
            fail_element <= 3'd0;
            fail_background <= 1'b0;
        end else begin
            check_pending <= mem_ce && !mem_we;
            check_expected <= mem_data;
            check_address <= mem_address;
            check_element <= element;
            check_background <= background;

            if ((state == IDLE || state == DONE) && start) begin
                failed <= 1'b0;
                fail_address <= 4'd0;
                fail_element <= 3'd0;
                fail_background <= 1'b0;
            end else if (check_pending && !failed) begin
                // The mismatch is the else branch, so that an unknown Q also
                // fails the test in simulation.
                if (mem_q == check_expected) begin
                    failed <= 1'b0;
                end else begin
                    failed <= 1'b1;
                    fail_address <= check_address;
                    fail_element <= check_element;
                    fail_background <= check_background;
                end
            end
        end
    end

    assign done = (state == DONE);
    assign pass = done && !failed;

endmodule
