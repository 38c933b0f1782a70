// Timed real-number model of the ilmdice macro, for the chip's simulations. The RTL
// sequencer takes each access at the rising clock edge, a write stores its word when the
// wordline enable rises, and a read sets dout once the bitline has developed, the sense
// amplifiers have fired and the output driver has switched. The bitline falls at the cell's
// read current over the bitline capacitance, and the amplifier inputs follow it through the
// column mux with a first-order lag, so the split they see at the sense enable is
// I/C (t - T_MUX (1 - exp(-t / T_MUX))). A split under the sense threshold, a sense enable
// after the falling clock edge or any unknown input gives X instead of a value.
`timescale 1ns/1ps

// The parameter delays below are never zero, so the zero-delay lint is off.
/* verilator lint_off ZERODLY */

module ilmdice_model #(
    parameter real T_ENABLE_NS         = 1.359,
    parameter real T_WORDLINE_NS       = 0.246,
    parameter real T_DEVELOP_FAST_NS   = 0.199,
    parameter real T_DEVELOP_ROBUST_NS = 0.245,
    parameter real T_SENSE_NS          = 0.420,
    parameter real T_OUT_NS            = 0.066,
    parameter real I_READ_UA           = 127.0,
    parameter real C_BITLINE_FF        = 39.9,
    parameter real T_MUX_NS            = 0.176,
    // least split at the amplifier inputs that is read, the specification's margin of 40 mV
    parameter real SENSE_THRESHOLD_MV  = 40.0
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

    logic [2:0]  ra, ra_n;
    logic [1:0]  wcol, rcol_n;
    logic        rd, wr, rob;
    logic [15:0] w;

    ilm_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .cs(cs), .we(we), .robust(robust), .addr(addr), .din(din),
        .ra(ra), .ra_n(ra_n), .wcol(wcol), .rcol_n(rcol_n), .rd(rd), .wr(wr), .rob(rob), .w(w)
    );

    // stored words, word 2r + c in row r and column c; unknown until written
    logic [15:0] word [16];

    // timing of the last read, for the chip's benches and the model bench
    real t_access_ns;
    real t_develop_ns;
    real split_mv;

    real t_rise_ns;
    real t_fall_ns;

    initial begin
        for (int i = 0; i < 16; i++)
            word[i] = 'x;
        dout = 'x;
        t_rise_ns = 0.0;
        t_fall_ns = 0.0;
        t_access_ns = 0.0;
        t_develop_ns = 0.0;
        split_mv = 0.0;
    end

    // clock edges, and an unknown clock or reset
    always @(negedge clk)
        t_fall_ns = $realtime;

    always @(posedge clk or negedge clk or posedge rst_n or negedge rst_n)
        if ($isunknown(clk) || $isunknown(rst_n))
            lose_state();

    task automatic lose_words();
        for (int i = 0; i < 16; i++)
            word[i] = 'x;
    endtask

    task automatic lose_state();
        dout = 'x;
        lose_words();
    endtask

    // The selects the sequencer drives can only come in these combinations. Each signal gets
    // its own $isunknown, because Icarus 13 gives 1 for $isunknown of any concatenation.
    function automatic logic read_valid();
        return !($isunknown(ra) || $isunknown(ra_n) || $isunknown(rcol_n) || $isunknown(rob))
            && ra_n == ~ra
            && (rcol_n == 2'b01 || rcol_n == 2'b10);
    endfunction

    function automatic logic write_valid();
        return !($isunknown(ra) || $isunknown(ra_n) || $isunknown(wcol) || $isunknown(rcol_n))
            && ra_n == ~ra
            && (rcol_n == 2'b01 || rcol_n == 2'b10) && wcol == ~rcol_n;
    endfunction

    // one access a rising edge, timed from it; the sequencer's flops carry any unknown
    // input into the selects and enables that the access then finds
    always @(posedge clk) begin
        t_rise_ns = $realtime;
        fork
            access(t_rise_ns);
        join_none
    end

    task automatic access(real start_ns);
        logic [3:0]  index;
        logic [15:0] data;
        real         develop_ns;

        // wordline enable; the sequencer's outputs have settled by now
        #(T_ENABLE_NS);
        index = {ra, rcol_n[1] == 1'b0};

        // write, lost if clk fell before the enable; unknown or floating bits are stored as x.
        // With an unknown enable or select any word may have been written.
        if (wr !== 1'b0) begin
            if (wr !== 1'b1 || !write_valid())
                lose_words();
            else if (t_fall_ns > start_ns)
                word[index] = 'x;
            else
                word[index] = w | 16'h0000;
        end

        // read: the bitline develops until the sense enable. With an unknown enable, select
        // or speed, dout is unknown from the earliest moment it could change.
        if (rd !== 1'b0) begin
            develop_ns = rob === 1'b1 ? T_DEVELOP_ROBUST_NS : T_DEVELOP_FAST_NS;
            t_develop_ns = develop_ns;
            split_mv = 1.0e3 * I_READ_UA / C_BITLINE_FF
                * (develop_ns - T_MUX_NS * (1.0 - $exp(-develop_ns / T_MUX_NS)));
            #(T_WORDLINE_NS + develop_ns);

            // sense and output. The wordline enable falls with clk, so a sense enable after
            // that edge has nothing to sense and dout is unknown.
            if (rd !== 1'b1 || wr !== 1'b0 || !read_valid() || t_fall_ns > start_ns
                    || split_mv < SENSE_THRESHOLD_MV)
                data = 'x;
            else
                data = word[index];
            #(T_SENSE_NS + T_OUT_NS);
            dout = data;
            t_access_ns = $realtime - start_ns;
        end
    endtask

endmodule
