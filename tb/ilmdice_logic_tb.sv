// Self-checking bench of the sequencer inside the macro's timed model. We drive
// the macro's pins as the chip's logic would (inputs change in the low phase),
// keep the expected contents and the expected dout, and compare dout at every
// rising edge, when the previous cycle's read must be complete and held.
`timescale 1ns/1ps

module ilmdice_logic_tb;

    localparam real PERIOD_NS = 8.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        cs = 1'b0;
    logic        we = 1'b0;
    logic        robust = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [15:0] din = 16'd0;
    logic [15:0] dout;

    ilmdice_model dut (
        .clk(clk), .rst_n(rst_n), .cs(cs), .we(we), .robust(robust),
        .addr(addr), .din(din), .dout(dout)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    initial $timeformat(-9, 1, " ns", 8);

    // scoreboard
    logic [15:0] contents [16];
    logic [15:0] expected;
    logic        armed = 1'b0;
    int          checks = 0;
    int          failures = 0;
    string       step = "start";

    function automatic logic [15:0] pattern(input int word, input int round);
        return 16'((word * 16'h1111) ^ (round * 16'h5a3c) ^ (word[0] ? 16'haaaa : 16'h5555));
    endfunction

    // check, then account for the access taken at this edge
    always @(posedge clk) begin
        if (armed) begin
            checks++;
            if (dout !== expected) begin
                failures++;
                $display("FAIL %s at %t: dout %h, expected %h", step, $time, dout, expected);
            end
        end
        if (rst_n === 1'b1 && cs === 1'b1 && we === 1'b1)
            contents[addr] = din;
        else if (rst_n === 1'b1 && cs === 1'b1 && we === 1'b0) begin
            expected = $isunknown(addr) ? 16'hxxxx : contents[addr];
            armed = 1'b1;
        end
    end

    task automatic drive(input logic c, w, r, input logic [3:0] a, input logic [15:0] d);
        @(negedge clk);
        cs = c;
        we = w;
        robust = r;
        addr = a;
        din = d;
    endtask

    task automatic write_word(input int word, input logic [15:0] data);
        drive(1'b1, 1'b1, 1'b0, 4'(word), data);
    endtask

    task automatic read_word(input int word, input logic speed);
        drive(1'b1, 1'b0, speed, 4'(word), 16'hxxxx);
    endtask

    task automatic idle();
        drive(1'b0, 1'b0, 1'b0, 4'd0, 16'd0);
    endtask

    initial begin
        // power-up in reset
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        // every word written and read in both speeds
        step = "all words";
        for (int word = 0; word < 16; word++)
            write_word(word, pattern(word, 0));
        for (int word = 0; word < 16; word++)
            read_word(word, 1'b0);
        for (int word = 15; word >= 0; word--)
            read_word(word, 1'b1);

        // speed changes on consecutive reads
        step = "speed changes";
        for (int word = 0; word < 16; word++)
            read_word(word ^ 4'd5, word[0]);
        for (int word = 0; word < 8; word++) begin
            read_word(word, 1'b1);
            read_word(word + 8, 1'b0);
        end

        // cs low with we high: no write, dout held
        step = "cs low";
        read_word(3, 1'b0);
        for (int word = 0; word < 16; word++)
            drive(1'b0, 1'b1, 1'b0, 4'(word), ~pattern(word, 0));
        for (int word = 0; word < 16; word++)
            read_word(word, word[1]);

        // a read right after a write, to the same word and to its neighbours
        step = "read after write";
        for (int word = 0; word < 16; word++) begin
            write_word(word, pattern(word, 1));
            read_word(word, word[0]);
            write_word(word ^ 1, pattern(word ^ 1, 2));
            read_word(word, ~word[0]);
            read_word(word ^ 1, word[0]);
            write_word((word + 1) % 16, pattern(word, 3));
            read_word((word + 1) % 16, 1'b1);
            read_word(word, 1'b0);
        end

        // reset in the middle of a sequence: accesses asked for during reset are not taken,
        // and the stored words and the held dout survive it
        step = "reset";
        write_word(6, pattern(6, 4));
        read_word(9, 1'b1);
        write_word(7, pattern(7, 4));
        @(negedge clk);
        #1 rst_n = 1'b0;
        cs = 1'b1;
        we = 1'b1;
        addr = 4'd9;
        din = ~pattern(9, 4);
        repeat (2) @(posedge clk);
        @(negedge clk);
        we = 1'b0;
        addr = 4'd6;
        @(posedge clk);
        @(negedge clk);
        #1 rst_n = 1'b1;
        cs = 1'b0;
        for (int word = 0; word < 16; word++)
            read_word(word, word[2]);

        // an unknown address on a read gives an unknown dout, which the next edge compares
        step = "unknown address";
        read_word(2, 1'b0);
        drive(1'b1, 1'b0, 1'b0, 4'bxx01, 16'd0);
        idle();
        idle();
        @(posedge clk);
        #1;
        if (checks == 0)
            $fatal(1, "the logic bench ran no check");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
