// The co-simulated side of the Lierz benches: a cycle-based player of a case (tests/cases/*.txt) and
// the synthesised logic, run by ngspice's d_cosim in Icarus (benches/logic.inc).
//
// The case is compiled in: `LIERZ_CASE names the include that benches/lierz_ref.py --svh writes from a
// case file (vec[n] = {rst_n, mode, d} of vector n, NVEC of them, held after the last).
// Convention (the same as the reference model's): cycle n is the n-th rising edge of ckl, n = 0 the
// first after t = 0 (ckl starts low). Vector n's d and rst_n are applied at the falling ckl edge before
// rising edge n (vector 0 from t = 0), and its mode 1 ns after rising edge n - 1: mid data phase.
//
// d_cosim's shim for Icarus moves at most 32 bits a port and takes ports in the order written, each
// port's leftmost bit first; so the tops below have one input vector and split their one output vector
// into ports of at most 32 bits, in order: node k of the d_cosim output list is bit k of the vector.
`timescale 1ns / 1ps

module lierz_player (
    input  wire       ckl,
    output reg  [7:0] d,
    output reg        mode,
    output reg        rst_n
);
    `include `LIERZ_CASE

    integer n;        // rising edges of ckl seen so far
    reg [9:0] v;

    function [9:0] vector_at(input integer k);
        vector_at = vec[k < NVEC ? k : NVEC - 1];
    endfunction

    // vector 0 at 1 ps, so that an asynchronous reset sees rst_n fall and takes hold before the first edge
    initial begin
        load_case;
        n = 0;
        #0.001 {rst_n, mode, d} = vector_at(0);
    end

    always @(posedge ckl) begin
        n = n + 1;
        v = vector_at(n);
        mode <= #1 v[8];
    end

    always @(negedge ckl) begin
        v = vector_at(n);
        rst_n = v[9];
        d = v[7:0];
    end
endmodule

// Player and logic: y[j] = b[j], y[35 + j] = r[j], j = 0..34.
module lierz_cosim (
    input  wire [0:0]  ckl,
    output wire [0:31] y0,
    output wire [0:31] y1,
    output wire [0:5]  y2
);
    wire [7:0]  d;
    wire        mode, rst_n;
    wire [34:0] b, r;

    wire [34:0] b_shown, r_shown;

    lierz_player play (.ckl(ckl[0]), .d(d), .mode(mode), .rst_n(rst_n));
    lierz_logic  dut  (.clk(ckl[0]), .rst_n(rst_n), .mode(mode), .d(d), .b(b), .r(r));

    // The registers are unknown until their first edges in reset, and an unknown bit would reach a
    // latch at vdd/2. Until then each bit is shown at its reset level, so that the transistors start
    // from the state that a reset held before t = 0 leaves. The logic bench counts unknown bits.
    localparam [34:0] B_RESET = 35'h780007fff;  // code 127
    localparam [34:0] R_RESET = 35'h0531eace1;  // zero-sum word of the seed
    genvar j;
    for (j = 0; j < 35; j = j + 1) begin : shown
        assign b_shown[j] = (b[j] === 1'b0 || b[j] === 1'b1) ? b[j] : B_RESET[j];
        assign r_shown[j] = (r[j] === 1'b0 || r[j] === 1'b1) ? r[j] : R_RESET[j];
    end

    for (j = 0; j < 35; j = j + 1) begin : out
        if (j < 32) begin : lo
            assign y0[j] = b_shown[j];
        end else begin : hi
            assign y1[j - 32] = b_shown[j];
        end
        if (j < 29) begin : rlo
            assign y1[j + 3] = r_shown[j];
        end else begin : rhi
            assign y2[j - 29] = r_shown[j];
        end
    end
endmodule

// The player alone, for the bench that runs the logic as transistors: y = {d[7:0] (d[0] first), mode, rst_n}.
module lierz_cosim_player (
    input  wire [0:0] ckl,
    output wire [0:9] y
);
    wire [7:0] d;
    wire       mode, rst_n;

    lierz_player play (.ckl(ckl[0]), .d(d), .mode(mode), .rst_n(rst_n));

    assign y = {d[0], d[1], d[2], d[3], d[4], d[5], d[6], d[7], mode, rst_n};
endmodule
