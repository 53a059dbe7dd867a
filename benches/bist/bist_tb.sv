`timescale 1ns / 1ps

module bist_tb #(
    parameter real T_SAE_NS = 216.9
);
    localparam real HALF_PERIOD_NS = 1000.0;
    localparam integer CYCLE_LIMIT = 400;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;

    wire        ce;
    wire        we;
    wire [3:0]  address;
    wire [15:0] data;
    wire [15:0] q;
    wire        done;
    wire        pass;
    wire [3:0]  fail_address;
    wire [2:0]  fail_element;
    wire        fail_background;

    woonap #(.T_SAE_NS(T_SAE_NS)) memory (
        .CLK(clk), .CE(ce), .DROWSY(1'b0), .WE(we), .A(address), .D(data), .Q(q)
    );

    woonap_bist bist (
        .clk(clk), .rst_n(rst_n), .start(start),
        .mem_ce(ce), .mem_we(we), .mem_address(address), .mem_data(data), .mem_q(q),
        .done(done), .pass(pass), .fail_address(fail_address),
        .fail_element(fail_element), .fail_background(fail_background)
    );

    always #(HALF_PERIOD_NS) clk = ~clk;

    // FAULT SELECTION
    // +fault=KIND with +word and +bit for the faulty cell or the victim, and
    // +other_word and +other_bit for the aggressor or the second address.
    // +trigger is the aggressor's new value (invert, force) or its state
    // (state). +value is the stuck or forced value, or the value that a cell
    // with a transition fault cannot reach from the other one.
    string  fault_kind;
    integer word;
    integer cell_bit;
    integer other_word;
    integer other_bit;
    integer trigger;
    integer value;

    initial begin
        if (!$value$plusargs("fault=%s", fault_kind))
            fault_kind = "none";
        if (!$value$plusargs("word=%d", word))
            word = 0;
        if (!$value$plusargs("bit=%d", cell_bit))
            cell_bit = 0;
        if (!$value$plusargs("other_word=%d", other_word))
            other_word = 0;
        if (!$value$plusargs("other_bit=%d", other_bit))
            other_bit = 0;
        if (!$value$plusargs("trigger=%d", trigger))
            trigger = 1;
        if (!$value$plusargs("value=%d", value))
            value = 0;

        if (fault_kind != "none" && fault_kind != "stuck" && fault_kind != "transition"
                && fault_kind != "alias" && fault_kind != "no_word" && fault_kind != "invert"
                && fault_kind != "force" && fault_kind != "state")
            $fatal(1, "unknown fault '%s'", fault_kind);
        if (word > 15 || other_word > 15 || cell_bit > 15 || other_bit > 15)
            $fatal(1, "a word or bit is out of range");
    end

    // FAULT INJECTION
    // The model has no fault hooks, so each fault is applied to its array
    // after every access has settled, against the contents left by the last
    // application. An access writes its word 42 ns after the rising edge and
    // reads it at the edge, so one pass a nanosecond after the falling edge
    // sees every write and comes before every read.
    logic [15:0] prior [0:15];
    logic        access_write;
    logic [3:0]  access_address;

    task automatic apply_fault;
        logic [15:0] cells;
        logic        aggressor_was;
        logic        aggressor_now;
        integer      index;

        if (fault_kind == "alias") begin
            if (access_write && access_address == word)
                memory.mem[other_word] = memory.mem[word];
            else if (access_write && access_address == other_word)
                memory.mem[word] = memory.mem[other_word];
        end else if (fault_kind == "no_word") begin
            if (access_write && access_address == word)
                memory.mem[word] = prior[word];
        end else if (fault_kind == "transition") begin
            cells = memory.mem[word];
            if (prior[word][cell_bit] !== value[0] && cells[cell_bit] === value[0]) begin
                cells[cell_bit] = prior[word][cell_bit];
                memory.mem[word] = cells;
            end
        end else if (fault_kind == "invert" || fault_kind == "force") begin
            aggressor_was = prior[other_word][other_bit];
            aggressor_now = memory.mem[other_word][other_bit];
            if (aggressor_was !== trigger[0] && aggressor_now === trigger[0]) begin
                cells = memory.mem[word];
                cells[cell_bit] = (fault_kind == "invert") ? ~cells[cell_bit] : value[0];
                memory.mem[word] = cells;
            end
        end else if (fault_kind == "state") begin
            cells = memory.mem[word];
            if (memory.mem[other_word][other_bit] === trigger[0]) begin
                cells[cell_bit] = value[0];
                memory.mem[word] = cells;
            end
        end else if (fault_kind == "stuck") begin
            cells = memory.mem[word];
            cells[cell_bit] = value[0];
            memory.mem[word] = cells;
        end

        for (index = 0; index < 16; index = index + 1)
            prior[index] = memory.mem[index];
    endtask

    // ACCESS MONITOR
    // Every read must leave the word that the array held at its rising edge
    // on Q 1 ns before the next rising edge, where the controller compares.
    integer      reads = 0;
    integer      writes = 0;
    integer      q_errors = 0;
    integer      pin_errors = 0;
    logic        read_started = 1'b0;
    logic [15:0] read_word;

    always @(posedge clk) begin
        access_write = (ce === 1'b1 && we === 1'b1);
        access_address = address;
        read_started = (ce === 1'b1 && we === 1'b0);
        if (access_write)
            writes = writes + 1;
        if (read_started) begin
            reads = reads + 1;
            read_word = memory.mem[address];
        end
        if (ce !== 1'b0 && (ce !== 1'b1 || (^{we, address, data}) === 1'bx))
            pin_errors = pin_errors + 1;
    end

    always @(negedge clk) begin
        #1;
        apply_fault;
        #(HALF_PERIOD_NS - 2.0);
        if (read_started && q !== read_word)
            q_errors = q_errors + 1;
    end

    // RUN
    integer cycles;
    integer index;
    string  verdict;

    initial begin
        // Reset falls at 1 ns, since an edge is needed to start it. The
        // power-up contents make a word that no address reaches read something
        // defined.
        #1;
        rst_n = 1'b0;
        for (index = 0; index < 16; index = index + 1)
            memory.mem[index] = {4{index[3:0]}} ^ 16'h5A5A;
        access_write = 1'b0;
        access_address = 4'd0;
        apply_fault;

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;

        cycles = 0;
        while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            #1;
            cycles = cycles + 1;
        end

        // A few idle cycles, in which no access may start
        repeat (3) @(posedge clk);
        #1;
        if (pass === 1'b1)
            verdict = "pass";
        else if (pass === 1'b0)
            verdict = "fail";
        else
            verdict = "unknown";
        if (done !== 1'b1)
            $display("result timeout cycles=%0d", cycles);
        else
            $display("result verdict=%s address=%0d element=%0d background=%0d reads=%0d writes=%0d q_errors=%0d pin_errors=%0d cycles=%0d",
                verdict, fail_address, fail_element, fail_background, reads, writes, q_errors, pin_errors, cycles);
        $finish;
    end

endmodule
