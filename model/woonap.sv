// Timed behavioural model of the Woonap macro, one corner's stage parameters at a time.
`timescale 1ns / 1ps

module woonap #(
    // Defaults are the ss corner's, 0 C, from the model bench.

    // SUPPLIES (V)
    parameter real VDDL = 0.5,
    parameter real VDDH = 1.62,
    parameter real VRET = 0.4,              // array supply in drowsy mode

    // CLOCK AND WORDLINE
    parameter real T_LOGIC_NS = 15.55,      // CLK to wordline driver input, VDDH logic
    parameter real C_WL_FF = 32.97,         // wordline, its wire and pass gates
    parameter real I_WL_NA = 482.7,         // driver pull-up from VDDL at half swing
    parameter real T_SETTLE_NS = 50.76,     // CLK to wordline within 10% of VDDL

    // BITLINE SPLIT TO SAE
    parameter real C_RBL_FF = 14.55,        // replica bitline
    parameter real I_RBL_NA = 25.78,        // replica cells on RWL, RBL at VDDL
    parameter real I_RBL_HALF_NA = 19.56,   // the same, RBL at VDDL/2
    parameter real V_TRIP = 0.2466,         // RBL level that trips the detector
    parameter real V_KICK = 0.006412,       // RBL above VDDL once precharge is cut off
    parameter real T_SAE_NS = 216.9,        // detector and SAE drivers past the trip
    parameter real C_BL_FF = 20.25,         // data bitline
    parameter real G_BL_NS = 0.1505,        // bitline conductance to VDDL
    parameter real I_CELL_NA = 12.88,       // one read cell, bitline at VDDL

    // SENSE LATCH AND OUTPUT LATCH, for a Q bit that rises and one that falls
    parameter real TAU_RISE_NS = 0.357,     // regeneration from VDDH, time constant
    parameter real T_REGEN_RISE_NS = 0.060, // SAE to the start of regeneration
    parameter real TAU_FALL_NS = 0.357,
    parameter real T_REGEN_FALL_NS = 0.060,
    parameter real T_ENABLE_NS = 7.62,      // SAE to SAED, the output latch enable
    parameter real T_OUT_RISE_NS = 0.224,   // output latch, from SAED or the decision
    parameter real T_OUT_FALL_NS = 0.223,

    // LEVEL SHIFTER
    parameter real T_SHIFT_RISE_NS = 76.69,
    parameter real T_SHIFT_FALL_NS = 79.51,

    // WRITE
    parameter real T_WRITE_NS = 10.0,       // wordline rise to cell flip

    // DROWSY MODE
    parameter real T_WAKE_NS = 2000.0       // DROWSY fall to the first access
) (
`ifdef USE_POWER_PINS
    input wire VDDL_PIN,
    input wire VDDH_PIN,
    input wire VRET_PIN,
    input wire VSS_PIN,
`endif
    input wire CLK,
    input wire CE,
    input wire DROWSY,
    input wire WE,
    input wire [3:0] A,
    input wire [15:0] D,
    output reg [15:0] Q
);

    // STAGE DELAYS
    // fF x V / nA gives microseconds, hence the factors of 1000.
    localparam real TAU_WL_NS = 1000.0 * C_WL_FF * (VDDL / 2.0) / I_WL_NA;
    localparam real T_WL_NS = T_LOGIC_NS + TAU_WL_NS;
    // The cells conduct fully only once their wordline is within a few
    // thermal voltages of VDDL.
    localparam real T_FULL_NS = T_SETTLE_NS;
    // RBL falls from its precharge kick at the replica current of its upper
    // half down to VDDL/2, and at that of its lower half below.
    localparam real V_KNEE = V_TRIP > VDDL / 2.0 ? V_TRIP : VDDL / 2.0;
    localparam real T_RBL_NS = 1000.0 * C_RBL_FF * ((VDDL + V_KICK - V_KNEE) / I_RBL_NA
        + (V_KNEE - V_TRIP) / I_RBL_HALF_NA);
    localparam real T_SPLIT_NS = T_RBL_NS + T_SAE_NS;
    // The bitline falls as C dV/dt = I - G V, and no lower than VSS.
    localparam real SPLIT_LINEAR_V = I_CELL_NA * T_SPLIT_NS / (1000.0 * C_BL_FF);
    localparam real SPLIT_FREE_V = G_BL_NS > 0.0
        ? (I_CELL_NA / G_BL_NS) * (1.0 - $exp(-G_BL_NS * T_SPLIT_NS / (1000.0 * C_BL_FF)))
        : SPLIT_LINEAR_V;
    localparam real SPLIT_V = SPLIT_FREE_V < VDDL ? SPLIT_FREE_V : VDDL;
    // The latch grows the split to VDDH/2 as e^(t / tau), and the output
    // latch moves once that is done and SAED has risen.
    localparam real GAIN = SPLIT_V < VDDH / 2.0 ? (VDDH / 2.0) / SPLIT_V : 1.0;
    localparam real T_REGEN_RISE = T_REGEN_RISE_NS + TAU_RISE_NS * $ln(GAIN);
    localparam real T_REGEN_FALL = T_REGEN_FALL_NS + TAU_FALL_NS * $ln(GAIN);
    localparam real T_DECIDE_RISE = T_REGEN_RISE > T_ENABLE_NS ? T_REGEN_RISE : T_ENABLE_NS;
    localparam real T_DECIDE_FALL = T_REGEN_FALL > T_ENABLE_NS ? T_REGEN_FALL : T_ENABLE_NS;
    localparam real T_RISE_NS = T_DECIDE_RISE + T_OUT_RISE_NS + T_SHIFT_RISE_NS;
    localparam real T_FALL_NS = T_DECIDE_FALL + T_OUT_FALL_NS + T_SHIFT_FALL_NS;
    localparam real T_SAE_FIRE_NS = T_FULL_NS + T_SPLIT_NS;
    localparam real T_FIRST_NS = T_RISE_NS < T_FALL_NS ? T_RISE_NS : T_FALL_NS;
    localparam real T_LAST_NS = T_RISE_NS < T_FALL_NS ? T_FALL_NS : T_RISE_NS;
    localparam real T_ACCESS_NS = T_SAE_FIRE_NS + T_LAST_NS;
    localparam FIRST_LEVEL = T_RISE_NS < T_FALL_NS ? 1'b1 : 1'b0;

    // STATE
    reg [15:0] mem [0:15];
    reg [3:0] row;                      // latched address, the selected wordline
    reg [15:0] data;                    // latched write data
    reg writing;
    reg reading;
    reg [15:0] read_word;
    realtime rise_time;
    integer access_id;                  // tells an access from a later one
    reg ce_latched;                     // CE's input latch, held low in drowsy mode
    reg [3:0] a_latched;                // address latches
    realtime wake_time;                 // DROWSY's last fall

    integer index;
    initial begin
        for (index = 0; index < 16; index = index + 1)
            mem[index] = 16'bx;
        Q = 16'bx;
        row = 4'b0;
        data = 16'b0;
        writing = 1'b0;
        reading = 1'b0;
        rise_time = 0.0;
        access_id = 0;
        ce_latched = 1'b0;
        a_latched = 4'b0;
        wake_time = -T_WAKE_NS;
    end

    task automatic corrupt_all;
        for (index = 0; index < 16; index = index + 1)
            mem[index] = 16'bx;
    endtask

    // An unknown address may select any word.
    task automatic corrupt_word(input [3:0] address);
        if (^address === 1'bx)
            corrupt_all;
        else
            mem[address] = 16'bx;
    endtask

    // ACCESS START
    always @(posedge CLK) begin
        access_id = access_id + 1;
        rise_time = $realtime;
        writing = 1'b0;
        ce_latched = CE & ~DROWSY;
        a_latched = A;
        if (reading) begin
            // The previous read had not reached Q by this edge.
            Q = 16'bx;
            reading = 1'b0;
        end
        if (ce_latched === 1'b0) begin
            // no access, Q held
        end else if (ce_latched !== 1'b1 || (WE !== 1'b0 && WE !== 1'b1)) begin
            Q = 16'bx;
            if (WE !== 1'b0)
                corrupt_all;
        end else if (^A === 1'bx) begin
            if (WE === 1'b1)
                corrupt_all;
            else
                Q = 16'bx;
        end else if ($realtime - wake_time < T_WAKE_NS) begin
            // The array is not yet back on VDDL.
            if (WE === 1'b1)
                mem[A] = 16'bx;
            else
                Q = 16'bx;
        end else begin
            row = A;
            data = D;
            if (WE === 1'b1) begin
                writing = 1'b1;
                fork
                    write_word(access_id);
                join_none
            end else begin
                reading = 1'b1;
                read_word = mem[row];
                fork
                    read_access(access_id);
                join_none
            end
        end
    end

    task automatic write_word(input integer id);
        begin
            #(T_WL_NS + T_WRITE_NS);
            if (id == access_id && writing)
                mem[row] = data;
        end
    endtask

    task automatic read_access(input integer id);
        integer position;
        begin
            #(T_SAE_FIRE_NS);
            if (id == access_id && reading) begin
                #(T_FIRST_NS);
                if (id == access_id && reading) begin
                    for (position = 0; position < 16; position = position + 1)
                        if (read_word[position] === FIRST_LEVEL)
                            Q[position] = FIRST_LEVEL;
                    #(T_LAST_NS - T_FIRST_NS);
                    if (id == access_id && reading) begin
                        Q = read_word;
                        reading = 1'b0;
                    end
                end
            end
        end
    endtask

    // ACCESS END
    // The wordline falls with CLK. A write that has not flipped its cells by
    // then leaves the word unknown, and a read whose SAE has not fired leaves
    // Q unknown, since its latch never resolves.
    always @(negedge CLK) begin
        if (writing && $realtime - rise_time < T_WL_NS + T_WRITE_NS)
            mem[row] = 16'bx;
        writing = 1'b0;
        if (reading && $realtime - rise_time < T_SAE_FIRE_NS) begin
            Q = 16'bx;
            reading = 1'b0;
        end
    end

    always @(CLK) begin
        if (CLK !== 1'b0 && CLK !== 1'b1) begin
            writing = 1'b0;
            reading = 1'b0;
            Q = 16'bx;
        end
    end

    // DROWSY MODE
    // While DROWSY is high the array sits on VRET and CE's input latch is
    // held low, so an edge starts no access and Q, whose circuits stay on
    // VDDL, holds. The array is back on VDDL T_WAKE after DROWSY falls, and
    // ACCESS START gives X for an access before that. The inputs' first
    // levels at time 0 are no change. Retention on VRET is specified from
    // 0.4 V up, so drowsy mode below that leaves the memory unknown.
    localparam real VRET_MIN = 0.4;

    always @(DROWSY) begin
        if ($realtime > 0.0) begin
            if (DROWSY === 1'b0)
                wake_time = $realtime;
            else if (VRET < VRET_MIN) begin
                $display("%m: drowsy mode at %.1f ns with VRET %.3f V below %.3f V, memory unknown",
                    $realtime, VRET, VRET_MIN);
                corrupt_all;
            end
            // DROWSY may change only while CE is low. A change while CLK is
            // low reaches no word, since the input latches are open and no
            // wordline is up, and the next edge starts no access or one
            // within T_WAKE. A change in the high phase of an access moves
            // the array's supply under its raised wordline, so its word is
            // unknown, and so is Q for a read in progress. The other words
            // only see the change of supply that drowsy mode makes anyway.
            if (CLK !== 1'b0 && ce_latched !== 1'b0) begin
                $display("%m: DROWSY changed in an access at %.1f ns, word %0d unknown",
                    $realtime, a_latched);
                corrupt_word(a_latched);
                writing = 1'b0;
                if (reading) begin
                    Q = 16'bx;
                    reading = 1'b0;
                end
            end
        end
    end

endmodule
