// =============================================================================
// kls_macro.sv    behavioural model of the kaplinestore macro
// =============================================================================

`timescale 1ns / 1ps
`default_nettype none

module kls_macro #(
    // clk rising to dout, in ns: clk to rwl_b at ss (1.95, decoder bench)
    // plus rwl_b to dout at ss (2.33, macro bench, extracted core), rounded up
    parameter real ACCESS_DELAY = 4.3
) (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        csb,
    input  wire        web,
    input  wire [3:0]  addr,
    input  wire [15:0] din,
    output logic [15:0] dout
);

    logic        rd;
    logic        wr;
    logic        rep;
    logic        ready;
    logic [3:0]  addr_q;
    logic [15:0] din_q;
    logic [15:0] wbl;
    logic [15:0] mem [0:15];

    // -------------------------------------------------------------------------
    // Input registers
    // -------------------------------------------------------------------------

    kls_ctrl ctrl (
        .clk    (clk),
        .rst_n  (rst_n),
        .csb    (csb),
        .web    (web),
        .addr   (addr),
        .din    (din),
        .rd     (rd),
        .wr     (wr),
        .rep    (rep),
        .ready  (ready),
        .addr_q (addr_q),
        .din_q  (din_q)
    );

    // -------------------------------------------------------------------------
    // Write drivers and array
    // -------------------------------------------------------------------------

    assign wbl = din_q;

    // The selected wwl falls shortly after clk falls, so the word is taken
    // from wbl at the falling edge. A reset within the cycle clears wr first.
    // An unknown wr or rst_n leaves the addressed word unknown, or every word
    // when the address is unknown too.
    always @(negedge clk) begin
        if (rst_n !== 1'b0 && wr !== 1'b0) begin
            if ($isunknown(addr_q))
                for (int word = 0; word < 16; word++)
                    mem[word] <= 'x;
            else if (rst_n === 1'b1 && wr === 1'b1)
                mem[addr_q] <= wbl;
            else
                mem[addr_q] <= 'x;
        end
    end

    // -------------------------------------------------------------------------
    // Read path
    // -------------------------------------------------------------------------

    // The sense amplifiers decide ACCESS_DELAY after the edge and their output
    // latches hold dout until the next read. A read that outlasts the access
    // phase is ended by the falling clock, so its word is unknown.
    always @(posedge clk) begin
        #(ACCESS_DELAY);
        if (rst_n === 1'b1 && rd === 1'b1 && clk === 1'b1)
            dout <= mem[addr_q];
        else if (rst_n !== 1'b0 && rd !== 1'b0)
            dout <= 'x;
    end

    // -------------------------------------------------------------------------
    // Output latch reset
    // -------------------------------------------------------------------------

    // rst_n low clears the output latches asynchronously. An unknown rst_n
    // may or may not clear them, so a bit already 0 stays 0 and the rest
    // become unknown.
    always @(rst_n) begin
        if (rst_n === 1'b0)
            dout <= '0;
        else if (rst_n !== 1'b1)
            dout <= dout & 'x;
    end

endmodule

`default_nettype wire
