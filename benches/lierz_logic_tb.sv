// Self-checking Icarus benches of lierz_logic (the RTL, or the synthesised netlist on the kit's cell
// models), run by benches/logic_bench.py against the reference model benches/lierz_ref.py.
//
// lierz_logic_tb: the case player of benches/lierz_cosim.sv (`LIERZ_CASE compiled in) on a 250 MHz
//   clock that starts low and rises first at 2 ns, the convention of benches/logic.inc. +expect=FILE
//   holds the model's words, one line a cycle, {r, b} in hex; +cycles=N says how many. b is checked
//   1 ns into data phase n, r 1 ns into zero phase n; a bit that is x or z counts as unknown.
// lierz_logic_reset_tb: from power-up (every flip-flop unknown) with d unknown and mode at +mode=M:
//   rst_n asserted before the first edge, held three cycles, released, ten cycles run, then asserted
//   again in the middle of a data phase. b and r are checked every half period from 0.5 ns after the
//   first assertion: no unknown bit; in reset, b at code 127 and r at the seed's zero-sum word, within
//   0.5 ns of an asynchronous assertion. Compiled with LIERZ_RTL (the RTL), also the LFSR's escape from the all-zero state.
// Each prints `failures = N` and `unknown = N`.
`timescale 1ns / 1ps

module lierz_logic_tb;
    reg         clk = 1'b0;
    wire [7:0]  d;
    wire        mode, rst_n;
    wire [34:0] b, r;

    lierz_player play (.ckl(clk), .d(d), .mode(mode), .rst_n(rst_n));
    lierz_logic  dut  (.clk(clk), .rst_n(rst_n), .mode(mode), .d(d), .b(b), .r(r));

    always #2 clk = ~clk;

    reg [69:0]   expect_word [0:4095];
    reg [1023:0] path;
    integer      cycles, n, failures, unknown;

    function integer count_x(input [34:0] w);
        integer j;
        begin
            count_x = 0;
            for (j = 0; j < 35; j = j + 1)
                if (w[j] !== 1'b0 && w[j] !== 1'b1) count_x = count_x + 1;
        end
    endfunction

    initial begin
        failures = 0;
        unknown = 0;
        if (!$value$plusargs("expect=%s", path) || !$value$plusargs("cycles=%d", cycles)) begin
            $display("error: give +expect=FILE and +cycles=N");
            $finish;
        end
        $readmemh(path, expect_word);
        for (n = 0; n < cycles; n = n + 1) begin
            @(posedge clk);
            #1;
            unknown = unknown + count_x(b);
            if (b !== expect_word[n][34:0]) begin
                failures = failures + 1;
                $display("cycle %0d: b %h, model %h", n, b, expect_word[n][34:0]);
            end
            #2;
            unknown = unknown + count_x(r);
            if (r !== expect_word[n][69:35]) begin
                failures = failures + 1;
                $display("cycle %0d: r %h, model %h", n, r, expect_word[n][69:35]);
            end
        end
        $display("failures = %0d", failures);
        $display("unknown = %0d", unknown);
        $finish;
    end
endmodule

module lierz_logic_reset_tb;
    localparam [34:0] B_RESET = 35'h780007fff;  // code 127: cells 0..14, 31..33 and the spare
    localparam [34:0] R_RESET = 35'h0531eace1;  // zero-sum word of the seed 16'hACE1
    localparam [34:0] R_ZERO  = 35'h7ffff0000;  // zero-sum word of the all-zero LFSR state

    reg         clk = 1'b0;
    reg  [7:0]  d = 8'bx;
    reg         mode, rst_n = 1'bx;
    wire [34:0] b, r;
    integer     failures = 0, unknown = 0, k, m;

    lierz_logic dut (.clk(clk), .rst_n(rst_n), .mode(mode), .d(d), .b(b), .r(r));

    always #2 clk = ~clk;

    function integer count_x(input [34:0] w);
        integer j;
        begin
            count_x = 0;
            for (j = 0; j < 35; j = j + 1)
                if (w[j] !== 1'b0 && w[j] !== 1'b1) count_x = count_x + 1;
        end
    endfunction

    task look(input in_reset);
        begin
            unknown = unknown + count_x(b) + count_x(r);
            if (in_reset && (b !== B_RESET || r !== R_RESET)) begin
                failures = failures + 1;
                $display("%0t: in reset b %h r %h", $time, b, r);
            end
        end
    endtask

    initial begin
        if (!$value$plusargs("mode=%d", m)) m = 1;
        mode = m[0];
        #1.0 rst_n = 1'b0;                         // before the first rising edge (2 ns)
        #0.5 look(1);
        for (k = 0; k < 6; k = k + 1) begin        // three cycles in reset, every half period
            #2 look(1);
        end
        @(negedge clk) rst_n = 1'b1;
        for (k = 0; k < 20; k = k + 1) begin       // ten cycles: release, then random codes
            @(negedge clk) d = $random;
            #1 look(0);
            @(posedge clk) #1 look(0);
        end
        @(posedge clk) #0.7 rst_n = 1'b0;          // asynchronous, mid data phase
        #0.5 look(1);
        #2 look(1);
        @(negedge clk) rst_n = 1'b1;
        repeat (4) @(posedge clk);
`ifdef LIERZ_RTL
        begin
            // The all-zero LFSR state, which only a disturbance reaches, reloads the seed.
            #1 dut.lfsr = 16'h0000;
            @(posedge clk) #1;
            if (m == 1 && r !== R_ZERO) begin
                failures = failures + 1;
                $display("%0t: r %h from the all-zero LFSR, want %h", $time, r, R_ZERO);
            end
            if (dut.lfsr !== 16'hACE1) begin
                failures = failures + 1;
                $display("%0t: LFSR %h after the all-zero state, want the seed", $time, dut.lfsr);
            end
            @(posedge clk) #1;
            if (m == 1 && r !== R_RESET) begin
                failures = failures + 1;
                $display("%0t: r %h after the reload, want %h", $time, r, R_RESET);
            end
        end
`endif
        $display("failures = %0d", failures);
        $display("unknown = %0d", unknown);
        $finish;
    end
endmodule
