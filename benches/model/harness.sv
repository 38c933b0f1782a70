// Model bench harness: writes two complementary words, reads each in fast and robust mode
// and prints the model's clock-to-dout access and split for each speed.
`timescale 1ns/1ps

module ilmdice_model_harness;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        cs = 1'b0;
    logic        we = 1'b0;
    logic        robust = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [15:0] din = 16'd0;
    logic [15:0] dout;

    ilmdice_model #(
`include "ilmdice_model_params.svh"
    ) dut (.*);

    // clock as in the read-path deck: 4 ns high, 2 ns low; inputs change at the falling edge
    always begin
        #2.0 clk = 1'b1;
        #4.0 clk = 1'b0;
    end

    real edge_ns;
    real change_ns;
    real fast_ns;
    real robust_ns;
    real split_fast_mv;
    real split_robust_mv;
    int  errors;

    always @(posedge clk)
        edge_ns = $realtime;

    // An always @(dout) block missed the model's changes in Verilator 5.046, which makes them
    // from a forked task, so the harness waits on dout explicitly.
    initial forever begin
        @(dout);
        change_ns = $realtime;
    end

    task automatic access(input logic write, input logic speed, input logic [3:0] word,
                          input logic [15:0] data);
        @(negedge clk);
        cs = 1'b1;
        we = write;
        robust = speed;
        addr = word;
        din = data;
        @(negedge clk);
        cs = 1'b0;
        if (!write) begin
            // each read toggles every bit, so dout must have changed since the edge
            if (dout !== data || change_ns <= edge_ns) begin
                errors++;
                $display("read of word %0d: %h, expected %h", word, dout, data);
            end else if (speed) begin
                if (change_ns - edge_ns > robust_ns)
                    robust_ns = change_ns - edge_ns;
                split_robust_mv = dut.split_mv;
            end else begin
                if (change_ns - edge_ns > fast_ns)
                    fast_ns = change_ns - edge_ns;
                split_fast_mv = dut.split_mv;
            end
        end
    endtask

    initial begin
        errors = 0;
        fast_ns = 0.0;
        robust_ns = 0.0;
        edge_ns = 0.0;
        change_ns = 0.0;
        split_fast_mv = 0.0;
        split_robust_mv = 0.0;

        // reset, then the two words
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        access(1'b1, 1'b0, 4'd5, 16'ha5c3);
        access(1'b1, 1'b0, 4'd10, 16'h5a3c);

        // every bit reads 0 and 1 in each speed
        access(1'b0, 1'b0, 4'd5, 16'ha5c3);
        access(1'b0, 1'b0, 4'd10, 16'h5a3c);
        access(1'b0, 1'b1, 4'd5, 16'ha5c3);
        access(1'b0, 1'b1, 4'd10, 16'h5a3c);

        $display("model_fast_ns = %.4f", fast_ns);
        $display("model_robust_ns = %.4f", robust_ns);
        $display("model_split_fast_mv = %.3f", split_fast_mv);
        $display("model_split_robust_mv = %.3f", split_robust_mv);
        $display("read_errors = %0d", errors);
        $finish;
    end

endmodule
