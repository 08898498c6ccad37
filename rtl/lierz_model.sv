`timescale 1ns / 1ps

module lierz_model #(
    parameter real R_L = 25.0  // each load, ohms
) (
    input  logic        ck,     // high: data phase, low: zero phase
    input  logic        mode,   // 1: DRRZ, 0: NRZ
    input  logic [7:0]  d,
    input  logic [15:0] lfsr,
    // Icarus takes no unpacked array parameter, so the cell currents (amperes, in cell order) come in on a
    // port and are held for the whole run.
    input  real         i_cell [0:34],
    output real         v_out   // V(outp) - V(outn)
);
    // data phase: MSB thermometer, binary LSBs, the spare to o1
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

    // steering, 1 to o1
    logic [34:0] steer;
    always @* steer = ck || !mode ? data_word(d) : zero_word(lfsr);

    // cell currents into each output
    real i_o1 [0:34];
    real i_o2 [0:34];
    always @*
        for (int j = 0; j < 35; j++) begin
            i_o1[j] = steer[j] ? i_cell[j] : 0.0;
            i_o2[j] = steer[j] ? 0.0 : i_cell[j];
        end

    // loads
    real v_outp, v_outn;
    always @* begin
        v_outp = 0.0;
        v_outn = 0.0;
        for (int j = 0; j < 35; j++) begin
            v_outp += R_L * i_o1[j];
            v_outn += R_L * i_o2[j];
        end
    end

    assign v_out = v_outp - v_outn;
endmodule
