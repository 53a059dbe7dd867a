// Reads word 15, then word 0, on the timed model and prints CLK to the last Q change of the second read.
`timescale 1ns / 1ps

module model_tb;
    real high_ns;

    reg clk = 1'b0;
    reg ce = 1'b0;
    reg we = 1'b0;
    reg [3:0] address = 4'd0;
    reg [15:0] data = 16'd0;
    wire [15:0] q;
    realtime edge_time;
    realtime last_change;
    integer changes;

    woonap dut (
        .CLK(clk), .CE(ce), .DROWSY(1'b0), .WE(we), .A(address), .D(data), .Q(q)
    );

    // PARAMETERS OF THE CORNER
    // The model bench writes one defparam a parameter into this file, so a
    // name that the model lacks stops the elaboration.
`ifdef CORNER_FILE
    `include `CORNER_FILE
`endif

    // The clock is slowed below 500 kHz where the model's read needs a
    // longer high phase, so that its access is measured however slow.
    initial begin
        high_ns = dut.T_ACCESS_NS + 100.0 > 1000.0 ? dut.T_ACCESS_NS + 100.0 : 1000.0;
        forever #(high_ns) clk = ~clk;
    end

    always @(q) begin
        last_change = $realtime;
        changes = changes + 1;
    end

    initial begin
        dut.mem[0] = 16'h5555;
        dut.mem[15] = 16'haaaa;
        changes = 0;

        // READ WORD 15
        @(negedge clk);
        ce = 1'b1;
        address = 4'd15;
        @(negedge clk);
        if (q !== 16'haaaa) begin
            $fatal(1, "model_tb: word 15 read as %h", q);
        end

        // READ WORD 0
        address = 4'd0;
        @(posedge clk);
        edge_time = $realtime;
        changes = 0;
        @(negedge clk);
        ce = 1'b0;
        @(posedge clk);
        if (q !== 16'h5555 || changes == 0) begin
            $fatal(1, "model_tb: word 0 read as %h", q);
        end
        $display("wordline_ns = %.3f", dut.T_WL_NS);
        $display("sae_ns = %.3f", dut.T_SAE_FIRE_NS);
        $display("split_mv = %.3f", 1000.0 * dut.SPLIT_V);
        $display("access_ns = %.3f", last_change - edge_time);
        $finish(0);
    end
endmodule
