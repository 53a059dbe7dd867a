// Reads word 15, then word 0, on the timed model and prints CLK to the last Q change of the second read.
`timescale 1ns / 1ps

module model_tb;
    parameter real VDDL = 0.5;
    parameter real VDDH = 1.62;
    parameter real T_LOGIC_NS = 14.23;
    parameter real C_WL_FF = 33.06;
    parameter real I_WL_NA = 482.7;
    parameter real C_RBL_FF = 14.55;
    parameter real I_RBL_NA = 25.78;
    parameter real I_RBL_HALF_NA = 19.56;
    parameter real V_TRIP = 0.2466;
    parameter real V_KICK = 0.006642;
    parameter real T_SAE_NS = 215.2;
    parameter real C_BL_FF = 32.63;
    parameter real G_BL_NS = 0.5998;
    parameter real I_CELL_NA = 12.88;
    parameter real TAU_RISE_NS = 40.22;
    parameter real T_LATCH_RISE_NS = 185.2;
    parameter real TAU_FALL_NS = 40.23;
    parameter real T_LATCH_FALL_NS = 182.4;
    parameter real T_SHIFT_RISE_NS = 91.57;
    parameter real T_SHIFT_FALL_NS = 79.92;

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

    woonap #(
        .VDDL(VDDL), .VDDH(VDDH),
        .T_LOGIC_NS(T_LOGIC_NS), .C_WL_FF(C_WL_FF), .I_WL_NA(I_WL_NA),
        .C_RBL_FF(C_RBL_FF), .I_RBL_NA(I_RBL_NA), .I_RBL_HALF_NA(I_RBL_HALF_NA),
        .V_TRIP(V_TRIP), .V_KICK(V_KICK), .T_SAE_NS(T_SAE_NS),
        .C_BL_FF(C_BL_FF), .G_BL_NS(G_BL_NS), .I_CELL_NA(I_CELL_NA),
        .TAU_RISE_NS(TAU_RISE_NS), .T_LATCH_RISE_NS(T_LATCH_RISE_NS),
        .TAU_FALL_NS(TAU_FALL_NS), .T_LATCH_FALL_NS(T_LATCH_FALL_NS),
        .T_SHIFT_RISE_NS(T_SHIFT_RISE_NS), .T_SHIFT_FALL_NS(T_SHIFT_FALL_NS)
    ) dut (
        .CLK(clk), .CE(ce), .WE(we), .A(address), .D(data), .Q(q)
    );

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
