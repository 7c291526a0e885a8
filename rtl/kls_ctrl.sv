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
    output logic        ready,
    output logic [3:0]  addr_q,
    output logic [15:0] din_q
);

    logic write_cycle;
    logic rise_phase;
    logic fall_phase;

    assign write_cycle = !csb && !web;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rd     <= 1'b0;
            wr     <= 1'b0;
            addr_q <= '0;
            rise_phase <= 1'b0;
        end else begin
            rd     <= !csb && web;
            wr     <= write_cycle;
            addr_q <= addr;
            rise_phase <= rise_phase ^ !csb;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            fall_phase <= 1'b0;
        else
            fall_phase <= rise_phase;
    end

    assign ready = rise_phase ^ fall_phase;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            din_q <= '0;
        else if (write_cycle)
            din_q <= din;
    end

endmodule
