// Drowsy mode of the timed model, with the words that Q reads at each step.
`timescale 1ns / 1ps

module drowsy_tb #(
    parameter real VRET = 0.4
);
    localparam real HALF_PERIOD_NS = 1000.0;

    logic        clk = 1'b0;
    logic        ce = 1'b0;
    logic        drowsy = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  address = 4'd0;
    logic [15:0] data = 16'h0000;
    wire  [15:0] q;

    woonap #(.VRET(VRET)) memory (
        .CLK(clk), .CE(ce), .DROWSY(drowsy), .WE(we), .A(address), .D(data), .Q(q)
    );

    always #(HALF_PERIOD_NS) clk = ~clk;

    // One access at the next rising edge. Called on a falling edge, it ends
    // on the next one, where a read has reached Q.
    task automatic access(input logic write, input logic [3:0] word, input logic [15:0] value);
        ce = 1'b1;
        we = write;
        address = word;
        data = value;
        @(negedge clk);
        ce = 1'b0;
        we = 1'b0;
    endtask

    logic [15:0] stored;
    logic [15:0] held;
    logic [15:0] early;
    logic [15:0] late;
    logic [15:0] woken;
    logic [15:0] misused;

    // SEQUENCE
    // Rising edges at odd microseconds, inputs launched on the falling edges.
    initial begin
        @(negedge clk);
        access(1'b1, 4'd5, 16'ha5c3);
        access(1'b1, 4'd9, 16'h3c96);
        access(1'b1, 4'd12, 16'h0ff0);
        access(1'b0, 4'd5, 16'h0000);
        stored = q;

        // DROWSY rises with CE low. A write of 0x0000 to word 5 and a read of
        // word 9, each with CE high, start no access.
        drowsy = 1'b1;
        @(negedge clk);
        access(1'b1, 4'd5, 16'h0000);
        access(1'b0, 4'd9, 16'h0000);
        held = q;

        // A read 1 us after DROWSY falls, then one 3 us after. CE rises
        // 1 ns after DROWSY falls.
        drowsy = 1'b0;
        #1;
        access(1'b0, 4'd5, 16'h0000);
        early = q;
        access(1'b0, 4'd5, 16'h0000);
        late = q;

        // A read 2 us after DROWSY falls, which falls on a rising edge with
        // CE low
        drowsy = 1'b1;
        @(negedge clk);
        @(posedge clk);
        drowsy = 1'b0;
        @(negedge clk);
        access(1'b0, 4'd9, 16'h0000);
        woken = q;

        // DROWSY rises 100 ns into a write of word 12, with its wordline up,
        // and falls with CE low. Word 12 is read 3 us later.
        ce = 1'b1;
        we = 1'b1;
        address = 4'd12;
        data = 16'hf00f;
        @(posedge clk);
        #100 drowsy = 1'b1;
        @(negedge clk);
        ce = 1'b0;
        we = 1'b0;
        drowsy = 1'b0;
        @(negedge clk);
        access(1'b0, 4'd12, 16'h0000);
        misused = q;

        $display("drowsy stored=%h held=%h early=%h late=%h woken=%h misused=%h",
            stored, held, early, late, woken, misused);
        $finish;
    end

endmodule
