`timescale 1ns / 1ps

module reset_tb;
    localparam real HALF_PERIOD_NS = 1000.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [15:0] q = 16'h0000;

    wire        ce;
    wire        we;
    wire [3:0]  address;
    wire [15:0] data;
    wire        done;
    wire        pass;
    wire [3:0]  fail_address;
    wire [2:0]  fail_element;
    wire        fail_background;

    woonap_bist bist (
        .clk(clk), .rst_n(rst_n), .start(start),
        .mem_ce(ce), .mem_we(we), .mem_address(address), .mem_data(data), .mem_q(q),
        .done(done), .pass(pass), .fail_address(fail_address),
        .fail_element(fail_element), .fail_background(fail_background)
    );

    // OUTPUT CHECK
    // A bit counts once, however many checks find it unknown.
    localparam integer WIDTH = 32;

    wire [WIDTH-1:0] outputs = {ce, we, address, data, done, pass, fail_address,
                                fail_element, fail_background};
    logic [WIDTH-1:0] unknown = '0;
    integer checks = 0;

    function automatic string bit_name(input integer index);
        if (index == 31) return "mem_ce";
        if (index == 30) return "mem_we";
        if (index >= 26) return $sformatf("mem_address[%0d]", index - 26);
        if (index >= 10) return $sformatf("mem_data[%0d]", index - 10);
        if (index == 9) return "done";
        if (index == 8) return "pass";
        if (index >= 4) return $sformatf("fail_address[%0d]", index - 4);
        if (index >= 1) return $sformatf("fail_element[%0d]", index - 1);
        return "fail_background";
    endfunction

    task automatic check(input string when);
        integer index;
        for (index = 0; index < WIDTH; index = index + 1) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                if (!unknown[index])
                    $display("unknown output %s %s", bit_name(index), when);
                unknown[index] = 1'b1;
            end
        end
        checks = checks + 1;
    endtask

    integer count;
    integer index;

    // SEQUENCE
    // Reset is first asserted with CLK stopped, then held over clock edges
    // and released with start low.
    initial begin
        #10;
        rst_n = 1'b0;
        #10;
        check("with CLK stopped");

        repeat (3) begin
            #(HALF_PERIOD_NS) clk = 1'b1;
            #(HALF_PERIOD_NS) clk = 1'b0;
        end
        check("with CLK running");

        rst_n = 1'b1;
        repeat (4) begin
            #(HALF_PERIOD_NS) clk = 1'b1;
            #1 check("at a rising edge after release");
            #(HALF_PERIOD_NS - 1) clk = 1'b0;
            #1 check("at a falling edge after release");
        end

        count = 0;
        for (index = 0; index < WIDTH; index = index + 1)
            count = count + unknown[index];
        $display("reset unknown=%0d checks=%0d", count, checks);
        $finish;
    end

endmodule
