`timescale 1ns / 1ps

module lierz_model_tb;
    real         i_cell [0:34];
    logic        ck, mode;
    logic [7:0]  d;
    logic [15:0] lfsr;
    real         v_out;
    real         v_data, v_zero_drrz, v_zero_nrz;

    lierz_model dut (.ck(ck), .mode(mode), .d(d), .lfsr(lfsr), .i_cell(i_cell), .v_out(v_out));

    initial begin
        real value;
        int missing;

        // cell currents, +i0=AMPERES .. +i34=AMPERES
        missing = 0;
        for (int j = 0; j < 35; j++)
            if ($value$plusargs($sformatf("i%0d=%%g", j), value)) i_cell[j] = value;
            else missing++;
        if (missing) $fatal(1, "%0d cell currents missing", missing);

        // every code: data phase, zero phase in DRRZ (any LFSR state will do) and in NRZ
        for (int code = 0; code < 256; code++) begin
            d = code;
            lfsr = {d ^ 8'h5a, d};
            mode = 1'b1;
            ck = 1'b1;
            #1 v_data = v_out;
            ck = 1'b0;
            #1 v_zero_drrz = v_out;
            mode = 1'b0;
            #1 v_zero_nrz = v_out;
            $display("level %0d %.15e %.15e %.15e", code, v_data, v_zero_drrz, v_zero_nrz);
        end
        $display("levels done");
        $finish;
    end
endmodule
