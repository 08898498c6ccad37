`timescale 1ns / 1ps

// case player against the reference model's words, one line a cycle, {r, b} in binary
module lierz_logic_tb;
    reg         clk = 1'b0;
    wire [7:0]  d;
    wire        mode, rst_n;
    wire [34:0] b, r;

    lierz_player play (.ckl(clk), .d(d), .mode(mode), .rst_n(rst_n));
    lierz_logic  dut  (.clk(clk), .rst_n(rst_n), .mode(mode), .d(d), .b(b), .r(r));

    always #2 clk = ~clk;  // first rising edge at 2 ns, as in the co-simulation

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
        $readmemb(path, expect_word);
        for (n = 0; n < cycles; n = n + 1) begin
            // b 1 ns into data phase n; a word the model leaves unknown (before reset) is not checked
            @(posedge clk);
            #1;
            if (expect_word[n][34:0] !== {35{1'bx}}) begin
                unknown = unknown + count_x(b);
                if (b !== expect_word[n][34:0]) begin
                    failures = failures + 1;
                    $display("cycle %0d: b %h, model %h", n, b, expect_word[n][34:0]);
                end
            end
            // r 1 ns into zero phase n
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

// reset test from power-up: every flip-flop and d unknown, mode at +mode=M
module lierz_logic_reset_tb;
    localparam [34:0] B_RESET = 35'h780007fff;  // code 127: cells 0..14, 31..33 and the spare
    localparam [34:0] R_RESET = 35'h0531eace1;  // zero-sum word of the seed 16'hACE1
    localparam [34:0] R_ZERO  = 35'h7ffff0000;  // zero-sum word of the all-zero LFSR state

    reg         clk = 1'b0;
    reg  [7:0]  d = 8'bx;
    reg         mode, rst_n = 1'bx;
    wire [34:0] b, r;
    reg  [34:0] b_was, r_was;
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

    // b and r must not move before their own launching edge
    task still(input [34:0] b_then, input [34:0] r_then, input check_b, input check_r);
        begin
            if ((check_b && b !== b_then) || (check_r && r !== r_then)) begin
                failures = failures + 1;
                $display("%0t: moved before its edge: b %h (was %h) r %h (was %h)", $time, b, b_then, r, r_then);
            end
        end
    endtask

    initial begin
        if (!$value$plusargs("mode=%d", m)) m = 1;
        mode = m[0];

        // power-up in reset: b and r are known from the first falling edge (4 ns) on
        #1.0 rst_n = 1'b0;
        @(negedge clk) #0.5 look(1);
        for (k = 0; k < 6; k = k + 1) begin
            #2 look(1);
        end

        // release, then random codes
        @(negedge clk) rst_n = 1'b1;
        for (k = 0; k < 10; k = k + 1) begin
            @(negedge clk) d = $random;
            #1 look(0);
            @(posedge clk) #1 look(0);
        end

        // asserted in mid data phase: r moves at the rising edge; b plays the sample already
        // registered at the falling edge, then code 127 from d_q's reset
        @(posedge clk) #0.7;
        b_was = b;
        r_was = r;
        rst_n = 1'b0;
        #0.5 still(b_was, r_was, 1, 1);
        @(negedge clk) #0.5 still(b_was, r_was, 0, 1);
        @(posedge clk) #0.5;
        if (r !== R_RESET) begin
            failures = failures + 1;
            $display("%0t: r %h after the first rising edge in reset", $time, r);
        end
        @(negedge clk) #0.5 look(1);
        #2 look(1);
        @(negedge clk) rst_n = 1'b1;
        for (k = 0; k < 4; k = k + 1) begin
            @(negedge clk) d = $random;
            #1 look(0);
            @(posedge clk) #1 look(0);
        end

        // asserted in mid zero phase: r holds until the rising edge
        @(negedge clk) #0.7;
        b_was = b;
        r_was = r;
        rst_n = 1'b0;
        #0.5 still(b_was, r_was, 1, 1);
        @(posedge clk) #0.5 still(b_was, r_was, 1, 0);
        if (r !== R_RESET) begin
            failures = failures + 1;
            $display("%0t: r %h after the first rising edge in reset", $time, r);
        end
        @(negedge clk) #0.5 look(1);
        #2 look(1);
        @(negedge clk) rst_n = 1'b1;
        repeat (4) @(posedge clk);
`ifdef LIERZ_RTL
        begin
            // the all-zero LFSR state, which only a disturbance reaches, reloads the seed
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
