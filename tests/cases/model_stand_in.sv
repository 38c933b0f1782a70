// Stand-in for ilmdice_model in the harness test: word 5 reads after DELAY_5_NS and word 10
// after DELAY_10_NS, split_mv is the word's number.
`timescale 1ns/1ps

module ilmdice_model #(
    parameter real DELAY_5_NS  = 2.0,
    parameter real DELAY_10_NS = 2.0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cs,
    input  logic        we,
    input  logic        robust,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout
);

    logic [15:0] word [16];
    real split_mv = 0.0;

    always @(posedge clk)
        if (rst_n && cs && we)
            word[addr] <= din;
        else if (rst_n && cs)
            fork
                read(addr, robust);
            join_none

    task automatic read(logic [3:0] index, logic speed);
        #(index == 4'd5 ? DELAY_5_NS : DELAY_10_NS);
        dout = word[index];
        split_mv = speed ? 100.0 + index : index;
    endtask

endmodule
