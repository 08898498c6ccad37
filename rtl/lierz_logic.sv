`timescale 1ns / 1ps

module lierz_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mode,   // 1: DRRZ, 0: NRZ
    input  logic [7:0]  d,
    output logic [34:0] b,      // 1: cell j to outp in the data phase (clk high)
    output logic [34:0] r       // 1: cell j to outp in the zero phase (clk low)
);
    localparam logic [15:0] SEED = 16'hACE1;  // any non-zero state; the LFSR visits all 65535

    // cells 0..30 thermometer (8I), 31..33 binary (1I, 2I, 4I), 34 the spare 1I
    function automatic logic [34:0] data_word(input logic [7:0] code);
        logic [34:0] w;
        for (int j = 0; j < 31; j++)
            w[j] = (code[7:3] > j);
        w[33:31] = code[2:0];
        w[34]    = 1'b1;
        data_word = w;
    endfunction

    // groups 0..15 take the state, 16..31 its complement: 16 x 8I a side, code 127
    function automatic logic [34:0] zero_word(input logic [15:0] s);
        logic [34:0] w;
        for (int g = 0; g < 16; g++)
            w[g] = s[g];
        for (int g = 16; g < 31; g++)
            w[g] = ~s[g - 16];
        w[34:31] = {4{~s[15]}};  // group 31: the LSB cells and the spare, 8I together
        zero_word = w;
    endfunction

    // x^16 + x^14 + x^13 + x^11 + 1, Fibonacci form
    function automatic logic [15:0] lfsr_next(input logic [15:0] s);
        lfsr_next = {s[14:0], s[15] ^ s[13] ^ s[12] ^ s[10]};
    endfunction

    localparam logic [34:0] R_RESET = zero_word(SEED);

    // reset synchroniser: asserts at once, releases on the second rising edge
    logic [1:0] rst_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    wire run = rst_sync[1];

    // mode synchroniser, no reset: it fills during the reset's own edges
    logic [1:0] mode_sync;
    always_ff @(posedge clk)
        mode_sync <= {mode_sync[0], mode};
    wire drrz = mode_sync[1];

    // The registers below reset synchronously on run. An asynchronous set costs 1.15 ns from clock
    // to output in the slow library, and any asynchronous reset would move b or r in mid-run while
    // the latches look at them.

    // input register, decoded: the decoder sits in the half period that d has from the clk pin's
    // falling edge, so that B below is a plain copy on its own half-period path
    logic [34:0] d_q;
    always_ff @(posedge clk)
        d_q <= data_word(run ? d : 8'd127);

    // B register on the falling edge: b moves while the latches look at r. It resets through d_q,
    // which holds code 127 from the first rising edge in reset.
    always_ff @(negedge clk)
        b <= d_q;

    // LFSR; the all-zero state, which only a disturbance reaches, reloads the seed
    logic [15:0] lfsr;
    always_ff @(posedge clk)
        if (!run || lfsr == 16'd0) lfsr <= SEED;
        else                       lfsr <= lfsr_next(lfsr);

    // R register on the rising edge: r moves while the latches look at b; in NRZ it repeats the
    // sample's b, and a change of mode takes effect at a sample boundary
    always_ff @(posedge clk)
        if (!run)      r <= R_RESET;
        else if (drrz) r <= zero_word(lfsr);
        else           r <= b;
endmodule
