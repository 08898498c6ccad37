`timescale 1ns / 1ps

module lierz_model_tb;
    localparam real PERIOD = 4.0;   // ns
    logic        ck;
    logic [34:0] b, r;
    real         v_out, v_p, v_n;

    lierz_model dut (.ck(ck), .b(b), .r(r), .v_out(v_out), .v_p(v_p), .v_n(v_n));

    // the logic's words: data phase, MSB thermometer, binary LSBs and the spare to o1
    function automatic logic [34:0] data_word(input logic [7:0] code);
        for (int j = 0; j < 31; j++)
            data_word[j] = code[7:3] > j;
        data_word[33:31] = code[2:0];
        data_word[34] = 1'b1;
    endfunction

    // zero phase: cell j in group min(j, 31), group g on lfsr[g] or ~lfsr[g - 16]
    function automatic logic [34:0] zero_word(input logic [15:0] state);
        int g;
        for (int j = 0; j < 35; j++) begin
            g = j < 31 ? j : 31;
            zero_word[j] = g < 16 ? state[g] : ~state[g - 16];
        end
    endfunction

    // every code: data phase, zero phase in DRRZ (any LFSR state will do) and in NRZ
    task automatic levels;
        real v_data, v_zero_drrz, v_zero_nrz;
        logic [15:0] lfsr;
        for (int code = 0; code < 256; code++) begin
            lfsr = {code[7:0] ^ 8'h5a, code[7:0]};
            b = data_word(code);
            r = zero_word(lfsr);
            ck = 1'b1;
            #1 v_data = v_out;
            ck = 1'b0;
            #1 v_zero_drrz = v_out;
            r = b;
            #1 v_zero_nrz = v_out;
            $display("level %0d %.15e %.15e %.15e", code, v_data, v_zero_drrz, v_zero_nrz);
        end
        $display("levels done");
    endtask

    // Lines "b r" in hex, one a cycle, the first the words before cycle 0 (b for the history of the first
    // rising edge, r for the zero phase before it). Cycle n's rising edge is at (n + 1) periods; b and
    // r change a quarter period after the edge that launches them, as the logic's outputs do.
    task automatic tone(input string stimulus, input string record);
        int fd, out, got, n;
        logic [34:0] word_b, word_r;
        fd = $fopen(stimulus, "r");
        if (fd == 0) $fatal(1, "no stimulus file %s", stimulus);
        out = $fopen(record, "w");
        if (out == 0) $fatal(1, "can't write %s", record);
        got = $fscanf(fd, "%h %h\n", word_b, word_r);
        if (got != 2) $fatal(1, "%s: no first line 'b r'", stimulus);
        ck = 1'b0;
        b = word_b;
        r = word_r;
        dut.start(b, r);
        fork
            forever begin
                #(dut.DT * 1e9);
                $fwrite(out, "%.6e %.9e\n", $realtime * 1e-9, v_p - v_n);
            end
        join_none
        n = 0;
        #(PERIOD / 2 + PERIOD / 4);
        while (!$feof(fd)) begin
            got = $fscanf(fd, "%h %h\n", word_b, word_r);
            if (got != 2) $fatal(1, "%s: line %0d is not 'b r'", stimulus, n + 2);
            b = word_b;
            #(PERIOD / 4) ck = 1'b1;
            #(PERIOD / 4) r = word_r;
            #(PERIOD / 4) ck = 1'b0;
            #(PERIOD / 4);
            n++;
        end
        #(PERIOD / 4);
        $fclose(fd);
        $fclose(out);
        $display("tone done %0d", n);
    endtask

    initial begin
        string params, stimulus, record;
        if (!$value$plusargs("params=%s", params)) $fatal(1, "+params=FILE missing");
        dut.load(params);
        if ($value$plusargs("tone=%s", stimulus)) begin
            if (!$value$plusargs("record=%s", record)) $fatal(1, "+record=FILE missing");
            if (!dut.complete(1'b1)) $fatal(1, "%s lacks a parameter of the dynamic part", params);
            tone(stimulus, record);
        end else begin
            if (!dut.complete(1'b0)) $fatal(1, "%s lacks a cell current", params);
            levels();
        end
        $finish;
    end
endmodule
