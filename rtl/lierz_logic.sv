// lierz_logic: the Lierz DAC's digital front end (the architecture, sections "Blocks and ports" and "Timing").
//
// d is registered on the rising edge of clk; the 5-to-31 thermometer decoder and the LSB bits go into the
// B register on the FALLING edge, so b changes only while the MUX latches look at r (ck low). A 16-bit
// maximal-length LFSR and the R register step on the RISING edge, so r changes only while the latches look
// at b (ck high). Latency: one cycle from the rising edge that registers d to the data phase that shows it.
//
// Cell order (b[j], r[j]: 1 steers cell j's current to outp):
//   j = 0..30   MSB cells of 8I, b[j] = (d[7:3] > j)
//   j = 31..33  LSB cells of 1I, 2I, 4I, b[31 + k] = d[k]
//   j = 34      spare 1I, always to outp in the data phase
// Data phase: V = (D - 127) 2 I R_L. Zero phase (DRRZ): group g = 0..30 is cell g, group 31 is cells 31..34
// together; group g takes lfsr[g] for g < 16 and ~lfsr[g - 16] for g >= 16, so 16 groups of 8I go to each
// side and the zero phase sums exactly to zero (code 127). NRZ (mode = 0): r[j] = b[j] of the same sample.
//
// mode passes two flip-flops; the R register reads the synchronised mode once a sample, at the rising edge
// that starts its zero phase, so a change takes effect at a sample boundary. rst_n asserts asynchronously
// and is released by a two-flop synchroniser on the rising edge: after reset b is code 127 (cells 0..14,
// 31, 32, 33 and the spare on), r is the zero-sum pattern of the seed, and the LFSR holds the seed. The
// first rising edge that registers d is the second one after rst_n goes high.
`timescale 1ns / 1ps

module lierz_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mode,   // 1: DRRZ, 0: NRZ
    input  logic [7:0]  d,
    output logic [34:0] b,
    output logic [34:0] r
);
    localparam logic [15:0] SEED = 16'hACE1;  // any non-zero state; the LFSR visits all 65535 of them

    // Data-phase word of a code: thermometer MSBs, binary LSBs, the spare on.
    function automatic logic [34:0] data_word(input logic [7:0] code);
        logic [34:0] w;
        for (int j = 0; j < 31; j++)
            w[j] = (code[7:3] > j);
        w[33:31] = code[2:0];
        w[34]    = 1'b1;
        data_word = w;
    endfunction

    // Zero-phase word of an LFSR state: 16 groups of 8I to each side.
    function automatic logic [34:0] zero_word(input logic [15:0] s);
        logic [34:0] w;
        for (int g = 0; g < 16; g++)
            w[g] = s[g];
        for (int g = 16; g < 31; g++)
            w[g] = ~s[g - 16];
        w[34:31] = {4{~s[15]}};  // group 31: the LSB cells and the spare, 8I together
        zero_word = w;
    endfunction

    // x^16 + x^14 + x^13 + x^11 + 1, Fibonacci form, shifting towards the MSB.
    function automatic logic [15:0] lfsr_next(input logic [15:0] s);
        lfsr_next = {s[14:0], s[15] ^ s[13] ^ s[12] ^ s[10]};
    endfunction

    localparam logic [34:0] B_RESET = data_word(8'd127);  // code 127: zero output
    localparam logic [34:0] R_RESET = zero_word(SEED);      // zero-sum pattern of the seed

    // Reset: asserted at once, released on the second rising edge after rst_n goes high.
    logic [1:0] rst_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    wire run_n = rst_sync[1];

    // Mode: two flip-flops, no reset (they fill during the reset's own two edges).
    logic [1:0] mode_sync;
    always_ff @(posedge clk)
        mode_sync <= {mode_sync[0], mode};
    wire drrz = mode_sync[1];

    // Input register, rising edge.
    logic [7:0] d_q;
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) d_q <= 8'd127;
        else        d_q <= d;

    // B register, falling edge: the decoder's word for the sample registered at the last rising edge.
    always_ff @(negedge clk or negedge run_n)
        if (!run_n) b <= B_RESET;
        else        b <= data_word(d_q);

    // LFSR, rising edge; an all-zero state (impossible unless disturbed) reloads the seed.
    logic [15:0] lfsr;
    always_ff @(posedge clk or negedge run_n)
        if (!run_n)         lfsr <= SEED;
        else if (lfsr == 0) lfsr <= SEED;
        else                lfsr <= lfsr_next(lfsr);

    // R register, rising edge: the zero phase of the sample whose data phase starts at this edge.
    always_ff @(posedge clk or negedge run_n)
        if (!run_n)    r <= R_RESET;
        else if (drrz) r <= zero_word(lfsr);
        else           r <= b;
endmodule
