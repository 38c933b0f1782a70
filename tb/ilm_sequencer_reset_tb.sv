// Reset testbench of ilm_sequencer: every output bit known from reset onwards
`timescale 1ns/1ps

module ilm_sequencer_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        cs, we, robust;
    logic [3:0]  addr;
    logic [15:0] din;
    logic [2:0]  ra, ra_n;
    logic [1:0]  wcol, rcol_n;
    logic        rd, wr, rob;
    logic [15:0] w;

    ilm_sequencer dut (
        .clk(clk), .rst_n(rst_n), .cs(cs), .we(we), .robust(robust), .addr(addr), .din(din),
        .ra(ra), .ra_n(ra_n), .wcol(wcol), .rcol_n(rcol_n), .rd(rd), .wr(wr), .rob(rob), .w(w)
    );

    localparam int OUTPUT_BITS = 29;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] seen_unknown = '0;
    logic                   checking = 1'b0;
    int                     checks = 0;

    assign outputs = {ra, ra_n, wcol, rcol_n, rd, wr, rob, w};

    always #2 clk = ~clk;

    // sample every output bit each 0.5 ns while checking
    always #0.5 begin
        if (checking) begin
            checks++;
            for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
                if ($isunknown(outputs[bit_index]))
                    seen_unknown[bit_index] = 1'b1;
        end
    end

    task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data);
        cs = 1'b1;
        we = write;
        robust = address[1];
        addr = address;
        din = data;
        @(negedge clk);
    endtask

    initial begin
        {cs, we, robust, addr, din} = 'x;

        // reset with unknown inputs, from mid-cycle
        #3 rst_n = 1'b0;
        #0.2 checking = 1'b1;
        repeat (3) @(negedge clk);

        // reset with known inputs, a write pending
        access(1'b1, 4'hA, 16'h5A5A);
        access(1'b0, 4'h3, 16'hFFFF);

        // release on a falling edge, then write, read and idle
        rst_n = 1'b1;
        access(1'b1, 4'h6, 16'hA5A5);
        access(1'b0, 4'h6, 16'h0000);
        access(1'b1, 4'h9, 16'h1234);
        cs = 1'b0;
        repeat (3) @(negedge clk);

        checking = 1'b0;
        if (checks == 0) begin
            $display("reset test: no check ran");
            $fatal(1);
        end
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if (seen_unknown[bit_index])
                $display("unknown output bit %0d (of {ra, ra_n, wcol, rcol_n, rd, wr, rob, w}, w[0] is bit 0)", bit_index);
        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", $countones(seen_unknown));
        $finish;
    end

endmodule
