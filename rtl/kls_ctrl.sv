// =============================================================================
// kls_ctrl.sv    input registers and reset of the macro
// =============================================================================

module kls_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        csb,
    input  logic        web,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic        rd,
    output logic        wr,
    output logic        rep,
    output logic        ready,
    output logic [3:0]  addr_q,
    output logic [15:0] din_q
);

    logic write_cycle;
    logic write_clk;
    logic rise_phase;
    logic fall_phase;
    logic       stale;
    logic       count_clk;
    logic       carry_clk;
    logic [1:0] count_low;
    logic [5:0] count_high;

    assign write_cycle = !csb && !web;

    // -------------------------------------------------------------------------
    // Command and address
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rd     <= 1'b0;
            wr     <= 1'b0;
            addr_q <= '0;
        end else begin
            rd     <= !csb && web;
            wr     <= write_cycle;
            addr_q <= addr;
        end
    end

    // -------------------------------------------------------------------------
    // Replica rewrite request
    // -------------------------------------------------------------------------

    // rep asks the decoder to rewrite the replica cells in this write cycle.
    // stale is set by reset and 256 edges after the last rewrite, and the
    // next write takes it, so the replica is never more than 256 cycles older
    // than the word being written, however the words are addressed.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stale <= 1'b1;
            rep   <= 1'b0;
        end else begin
            stale <= (!stale && &count_low && &count_high) || (stale && !write_cycle);
            rep   <= stale && write_cycle;
        end
    end

    // The count stops while stale is set, behind its own clock gate, so its
    // flops stay off the clk net that times the command outputs. The upper
    // six bits sit behind a second gate that passes only the edges at which
    // the lower two carry, so most edges clock two count flops, not eight.
    sky130_fd_sc_hd__dlclkp_1 count_gate (
        .CLK  (clk),
        .GATE (!stale),
        .GCLK (count_clk)
    );

    sky130_fd_sc_hd__dlclkp_1 carry_gate (
        .CLK  (count_clk),
        .GATE (&count_low),
        .GCLK (carry_clk)
    );

    always_ff @(posedge count_clk or negedge rst_n) begin
        if (!rst_n)
            count_low <= '0;
        else
            count_low <= count_low + 2'd1;
    end

    always_ff @(posedge carry_clk or negedge rst_n) begin
        if (!rst_n)
            count_high <= '0;
        else
            count_high <= count_high + 6'd1;
    end

    // -------------------------------------------------------------------------
    // Ready
    // -------------------------------------------------------------------------

    // rise_phase toggles at every selected edge and fall_phase follows it at
    // the next falling edge, so ready is high through the high phase of each
    // read or write cycle. rise_phase is the same flop as addr_q on the same
    // clock net, and the XOR behind it makes ready rise after the command and
    // address have settled.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rise_phase <= 1'b0;
        else
            rise_phase <= rise_phase ^ !csb;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            fall_phase <= 1'b0;
        else
            fall_phase <= rise_phase;
    end

    assign ready = rise_phase ^ fall_phase;

    // -------------------------------------------------------------------------
    // Write data
    // -------------------------------------------------------------------------

    // The kit's latch clock gate passes only the edges that sample a write,
    // so din_q and the write bitlines stay still through reads and idle
    // cycles.
    sky130_fd_sc_hd__dlclkp_4 write_gate (
        .CLK  (clk),
        .GATE (write_cycle),
        .GCLK (write_clk)
    );

    always_ff @(posedge write_clk or negedge rst_n) begin
        if (!rst_n)
            din_q <= '0;
        else
            din_q <= din;
    end

endmodule
