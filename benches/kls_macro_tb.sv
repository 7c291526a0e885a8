// =============================================================================
// kls_macro_tb.sv    self-checking testbench of the macro model
// =============================================================================

`timescale 1ns / 1ps
`default_nettype none

module kls_macro_tb;

    localparam real PERIOD        = 10.0;
    localparam real ACCESS_DELAY  = 4.3;
    localparam int  RANDOM_CYCLES = 4000;
    localparam int  RESET_CYCLES  = 12;
    localparam int  SEED          = 20261225;
    localparam int  SHOWN         = 20;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        csb;
    logic        web;
    logic [3:0]  addr;
    logic [15:0] din;
    wire  [15:0] dout;

    kls_macro #(.ACCESS_DELAY(ACCESS_DELAY)) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .csb   (csb),
        .web   (web),
        .addr  (addr),
        .din   (din),
        .dout  (dout)
    );

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Scoreboard
    // -------------------------------------------------------------------------

    logic [15:0] expected [0:15];
    logic [15:0] wbl_expected;
    logic [15:0] dout_held;
    logic        cycle_read;
    logic        cycle_write;
    realtime     edge_time;
    int          seed = SEED;
    int          failures;
    int          checks;
    int          cycles;
    int          reads;
    int          writes;
    int          rep_count;
    logic        rep_stale;
    logic        rep_expected;

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL %0.3f ns: %s", $realtime, message);
    endtask

    task automatic check(input logic condition, input string message);
        checks++;
        if (condition !== 1'b1)
            fail(message);
    endtask

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------

    // wbl may move only at the edge of a write cycle, or when reset clears din_q
    always @(dut.wbl) begin
        checks++;
        if (rst_n !== 1'b0 && !(cycle_write && $realtime == edge_time))
            fail($sformatf("wbl moved to %h outside a write edge", dut.wbl));
    end

    // dout may move only ACCESS_DELAY after the edge of a read cycle, or to 0
    // under reset
    always @(dout) begin
        checks++;
        if (!(cycle_read && $abs($realtime - edge_time - ACCESS_DELAY) < 0.0005)
                && !(rst_n === 1'b0 && dout === 16'h0000))
            fail($sformatf("dout moved to %h outside a read access", dout));
    end

    // -------------------------------------------------------------------------
    // One clock cycle
    // -------------------------------------------------------------------------

    // Entered and left at a falling edge. Inputs are applied 1 ns into the
    // low phase. Outside write cycles din is inverted 1 ns after the edge and
    // again at the falling edge, so that a write bitline that followed din in
    // those cycles would move.
    task automatic cycle(input logic select_b, input logic write_b,
                         input logic [3:0] address, input logic [15:0] data);
        logic [3:0] address_q;

        #1;
        check(dut.ready === 1'b0, $sformatf("ready is %b in the low phase", dut.ready));
        csb  = select_b;
        web  = write_b;
        addr = address;
        din  = data;

        @(posedge clk);
        edge_time   = $realtime;
        address_q   = address;
        cycle_read  = rst_n === 1'b1 && !select_b && write_b;
        cycle_write = rst_n === 1'b1 && !select_b && !write_b;
        cycles++;

        // replica rewrite request: the first write after reset or after 256
        // edges without a rewrite
        if (rst_n === 1'b1) begin
            rep_expected = rep_stale && cycle_write;
            if (!rep_stale) begin
                rep_stale = rep_count == 255;
                rep_count = (rep_count + 1) % 256;
            end else if (cycle_write) begin
                rep_stale = 1'b0;
            end
        end else begin
            rep_expected = 1'b0;
        end

        if (cycle_write) begin
            expected[address] = data;
            wbl_expected      = data;
            writes++;
        end

        #1;
        check(dut.ready === (cycle_read || cycle_write), $sformatf("ready is %b", dut.ready));
        if (!cycle_write)
            din = ~din;

        @(negedge clk);
        check(dut.rd === cycle_read, $sformatf("rd is %b", dut.rd));
        check(dut.wr === cycle_write, $sformatf("wr is %b", dut.wr));
        check(dut.rep === rep_expected, $sformatf("rep is %b, not %b", dut.rep, rep_expected));
        if (rst_n === 1'b1)
            check(dut.addr_q === address_q, $sformatf("addr_q is %h, not %h", dut.addr_q, address_q));
        check(dut.wbl === wbl_expected, $sformatf("wbl is %h, not %h", dut.wbl, wbl_expected));
        if (cycle_read) begin
            reads++;
            check(dout === expected[address_q],
                  $sformatf("read of word %0d gave %h, not %h", address_q, dout, expected[address_q]));
            dout_held = dout;
        end else begin
            check(dout === dout_held, $sformatf("dout moved from %h to %h", dout_held, dout));
        end

        if (!cycle_write)
            din = ~din;
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        cycle(1'b0, 1'b0, address, data);
    endtask

    // A read drives din away from the write data, which the write bitlines
    // must ignore.
    task automatic read(input logic [3:0] address);
        cycle(1'b0, 1'b1, address, ~wbl_expected ^ 16'(address));
    endtask

    task automatic idle(input logic write_b, input logic [3:0] address);
        cycle(1'b1, write_b, address, wbl_expected ^ (16'($random(seed)) | 16'h0001));
    endtask

    // -------------------------------------------------------------------------
    // Reset
    // -------------------------------------------------------------------------

    task automatic random_cycle;
        cycle(1'($random(seed)), 1'($random(seed)), 4'($random(seed)), 16'($random(seed)));
    endtask

    // rst_n falls 3 ns into a low phase and rises 3 ns into a later one,
    // 2 ns ahead of the edge that loads the first command. dout must clear
    // and stay 0 until the first read, and the array and the command
    // registers must stay still, while every input is driven at random.
    task automatic reset_phase(input int count);
        logic [15:0] array_before [0:15];

        fork
            begin
                #3;
                rst_n = 1'b0;
                #0.001;
                rep_count    = 0;
                rep_stale    = 1'b1;
                rep_expected = 1'b0;
                wbl_expected = '0;
                dout_held    = '0;
                foreach (array_before[word])
                    array_before[word] = dut.mem[word];
            end
            random_cycle();
        join

        for (int index = 0; index < count; index++) begin
            if (index > 0)
                random_cycle();
            foreach (array_before[word])
                check(dut.mem[word] === array_before[word],
                      $sformatf("word %0d changed to %h under reset", word, dut.mem[word]));
            check(dout === 16'h0000, $sformatf("dout is %h under reset, not 0", dout));
        end

        fork
            begin
                #3;
                rst_n = 1'b1;
            end
            read(4'd0);
        join
    endtask

    // -------------------------------------------------------------------------
    // Sequences
    // -------------------------------------------------------------------------

    task automatic every_address;
        for (int word = 0; word < 16; word++)
            write(4'(word), 16'h1111 * 16'(word) ^ 16'hc35a);
        for (int word = 0; word < 16; word++)
            read(4'(word));
    endtask

    // Rows alternate, so that every bit is stored opposite its neighbours
    task automatic checkerboard(input logic [15:0] pattern);
        for (int word = 0; word < 16; word++)
            write(4'(word), word % 2 ? ~pattern : pattern);
        for (int word = 15; word >= 0; word--)
            read(4'(word));
    endtask

    task automatic walking_ones;
        for (int word = 0; word < 16; word++)
            for (int bit_index = 0; bit_index < 16; bit_index++) begin
                write(4'(word), 16'h0001 << bit_index);
                read(4'(word));
            end
        for (int word = 0; word < 16; word++)
            write(4'(word), 16'h0001 << word);
        for (int word = 0; word < 16; word++)
            read(4'(word));
    endtask

    task automatic back_to_back;
        for (int word = 0; word < 16; word++) begin
            write(4'(word), 16'($random(seed)));
            read(4'(word));
            write(4'(word), ~expected[word]);
            write(4'(word), expected[word] ^ 16'h00ff);
            read(4'(word));
            read(4'(word));
        end
    endtask

    // csb high with every web and address, and reads across the idle cycles
    task automatic idle_cycles;
        write(4'd3, 16'h5aa5);
        read(4'd3);
        for (int word = 0; word < 16; word++) begin
            idle(1'b0, 4'(word));
            idle(1'b1, 4'(word));
        end
        read(4'd3);
        write(4'd9, 16'hffff);
        repeat (4) idle(1'b0, 4'd9);
        read(4'd9);
        repeat (4) idle(1'b1, 4'd3);
        read(4'd3);
    endtask

    task automatic random_cycles(input int count);
        logic [1:0] command;

        repeat (count) begin
            command = 2'($random(seed));
            if (command == 2'd0)
                cycle(1'b1, 1'($random(seed)), 4'($random(seed)), 16'($random(seed)));
            else
                cycle(1'b0, command[0], 4'($random(seed)), 16'($random(seed)));
        end
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        cycle_read   = 1'b0;
        cycle_write  = 1'b0;
        edge_time    = -1.0;
        wbl_expected = '0;
        dout_held    = 'x;
        foreach (expected[word])
            expected[word] = 'x;

        #0.1;
        rst_n = 1'b0;
        csb   = 1'bx;
        web   = 1'bx;
        addr  = 'x;
        din   = 'x;
        @(negedge clk);
        reset_phase(RESET_CYCLES);

        every_address();
        checkerboard(16'haaaa);
        checkerboard(16'h5555);
        walking_ones();
        back_to_back();
        idle_cycles();
        reset_phase(RESET_CYCLES);
        for (int word = 0; word < 16; word++)
            read(4'(word));
        random_cycles(RANDOM_CYCLES);

        $display("cycles = %0d", cycles);
        $display("writes = %0d", writes);
        $display("reads = %0d", reads);
        $display("seed = %0d", SEED);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule

`default_nettype wire
