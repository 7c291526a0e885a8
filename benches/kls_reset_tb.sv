// =============================================================================
// kls_reset_tb.sv    unknown outputs of the macro model after reset
// =============================================================================

`timescale 1ns / 1ps
`default_nettype none

module kls_reset_tb;

    localparam real PERIOD       = 10.0;
    localparam int  RESET_CYCLES = 5;
    localparam int  SEED         = 20261225;
    localparam int  CASES        = 4;
    localparam int  BITS         = 40;

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    // rst_n is unknown for the first 0.1 ns and then low, so its falling edge
    // is an event for the flops. Each case drives the other inputs its own way:
    // held at x, held at z, random every 1.3 ns, and x with the clock x too.
    logic        clock = 1'b0;
    logic        rst_n;
    logic [21:0] noise;
    int          seed = SEED;

    always #(PERIOD / 2) clock = ~clock;

    always begin
        #1.3;
        noise = 22'($random(seed));
    end

    initial begin
        rst_n = 1'bx;
        noise = 22'($random(seed));
        #0.1;
        rst_n = 1'b0;
    end

    logic        clk   [CASES];
    logic        csb   [CASES];
    logic        web   [CASES];
    logic [3:0]  addr  [CASES];
    logic [15:0] din   [CASES];
    wire  [15:0] dout  [CASES];
    string       label [CASES] = '{"inputs x", "inputs z", "inputs random", "inputs and clock x"};

    always_comb begin
        clk[0]   = clock;
        {csb[0], web[0], addr[0], din[0]} = 'x;

        clk[1]   = clock;
        {csb[1], web[1], addr[1], din[1]} = 'z;

        clk[2]   = clock;
        {csb[2], web[2], addr[2], din[2]} = noise;

        clk[3]   = 1'bx;
        {csb[3], web[3], addr[3], din[3]} = 'x;
    end

    // -------------------------------------------------------------------------
    // Macros under test
    // -------------------------------------------------------------------------

    generate
        for (genvar index = 0; index < CASES; index++) begin : test_case
            kls_macro dut (
                .clk   (clk[index]),
                .rst_n (rst_n),
                .csb   (csb[index]),
                .web   (web[index]),
                .addr  (addr[index]),
                .din   (din[index]),
                .dout  (dout[index])
            );
        end
    endgenerate

    // -------------------------------------------------------------------------
    // Unknown bits
    // -------------------------------------------------------------------------

    // One word of every output bit: dout from the macro, then rd, wr, rep, ready,
    // addr_q and din_q from kls_ctrl
    logic [BITS-1:0] unknown [CASES];

    function automatic logic [BITS-1:0] unknown_bits(input logic [BITS-1:0] outputs);
        for (int bit_index = 0; bit_index < BITS; bit_index++)
            unknown_bits[bit_index] = $isunknown(outputs[bit_index]);
    endfunction

    task automatic sample;
        unknown[0] |= unknown_bits({dout[0], test_case[0].dut.rd, test_case[0].dut.wr, test_case[0].dut.rep,
                                    test_case[0].dut.ready, test_case[0].dut.addr_q, test_case[0].dut.din_q});
        unknown[1] |= unknown_bits({dout[1], test_case[1].dut.rd, test_case[1].dut.wr, test_case[1].dut.rep,
                                    test_case[1].dut.ready, test_case[1].dut.addr_q, test_case[1].dut.din_q});
        unknown[2] |= unknown_bits({dout[2], test_case[2].dut.rd, test_case[2].dut.wr, test_case[2].dut.rep,
                                    test_case[2].dut.ready, test_case[2].dut.addr_q, test_case[2].dut.din_q});
        unknown[3] |= unknown_bits({dout[3], test_case[3].dut.rd, test_case[3].dut.wr, test_case[3].dut.rep,
                                    test_case[3].dut.ready, test_case[3].dut.addr_q, test_case[3].dut.din_q});
    endtask

    function automatic int ones(input logic [BITS-1:0] word);
        ones = 0;
        for (int bit_index = 0; bit_index < BITS; bit_index++)
            ones += word[bit_index];
    endfunction

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    // Outputs are sampled at the last falling edge under reset and again 1 ns
    // after rst_n rises, 3 ns into that low phase and ahead of the next edge.
    initial begin
        int total;

        foreach (unknown[index])
            unknown[index] = '0;

        repeat (RESET_CYCLES) @(negedge clock);
        sample();
        #3;
        rst_n = 1'b1;
        #1;
        sample();

        total = 0;
        foreach (unknown[index]) begin
            $display("%-20s dout %0d  rd %0d  wr %0d  rep %0d  ready %0d  addr_q %0d  din_q %0d", label[index],
                     ones(BITS'(unknown[index][39:24])), unknown[index][23], unknown[index][22],
                     unknown[index][21], unknown[index][20], ones(BITS'(unknown[index][19:16])),
                     ones(BITS'(unknown[index][15:0])));
            total += ones(unknown[index]);
        end

        $display("seed = %0d", SEED);
        $display("checked_bits = %0d", CASES * BITS);
        $display("unknown_outputs = %0d", total);
        $finish(0);
    end

endmodule

`default_nettype wire
