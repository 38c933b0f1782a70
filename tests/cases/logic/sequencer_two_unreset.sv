// Stand-in sequencer for the reset test: rd and rob left out of the reset
`timescale 1ns/1ps

module ilm_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cs,
    input  logic        we,
    input  logic        robust,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [2:0]  ra,
    output logic [2:0]  ra_n,
    output logic [1:0]  wcol,
    output logic [1:0]  rcol_n,
    output logic        rd,
    output logic        wr,
    output logic        rob,
    output logic [15:0] w
);

    logic write;

    assign write = cs & we;

    // address and column selects
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ra     <= 3'b000;
            ra_n   <= 3'b000;
            wcol   <= 2'b00;
            rcol_n <= 2'b10;
        end else begin
            ra     <= addr[3:1];
            ra_n   <= ~addr[3:1];
            wcol   <= {write & addr[0], write & ~addr[0]};
            rcol_n <= {~addr[0], addr[0]};
        end
    end

    // enables
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wr  <= 1'b0;
        end else begin
            rd  <= cs & ~we;
            wr  <= write;
            rob <= robust;
        end
    end

    // write data, held between writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            w <= '0;
        else if (write)
            w <= din;
    end

endmodule
