`timescale 1ns / 1ps

module lierz_model #(
    parameter real R_L = 25.0,   // each load, ohms, for the static levels
    parameter real DT = 10e-12   // time step of the output nodes, seconds
) (
    input  logic        ck,      // the clock pin: high is the data phase, low the zero phase
    input  logic [34:0] b,       // latch inputs, 1 to o1 (outp): data phase
    input  logic [34:0] r,       // zero phase
    output real         v_out,   // static level, V(outp) - V(outn)
    output real         v_p,     // outp and outn in time
    output real         v_n
);
    localparam int CELLS = 35;
    localparam int MSB = 31;
    localparam int EDGE_R = 0;
    localparam int EDGE_F = 1;
    localparam real FAR = 12.0;   // logistic arguments beyond this are settled, to 6e-6

    // parameters, from the file's lines "name index index value"
    real current [0:CELLS-1];       // I_j, at the pin voltage v_rest
    real delay [0:CELLS-1][0:7];    // clock pin edge to the 50% crossing, by switch type
    real width [0:CELLS-1];         // logistic scale of the edge; 10-90% is 4.39 of it
    real kappa_new [0:7];           // charge per ampere of cell current, new side and old side, by type
    real kappa_old [0:7];
    real hold_on [0:3];             // the same for a held cell whose input changed, by edge and state
    real hold_off [0:3];
    real shift [0:1][0:31];         // delay shift by edge and MSB cells switching at it
    real c_on [0:CELLS-1];          // admittance of a cell at a pin it is steered to, or away from
    real c_off [0:CELLS-1];
    real g_on [0:CELLS-1];
    real g_off [0:CELLS-1];
    real c_node [0:1];              // the rest of each output node (outp, outn): loads, wiring, bench
    real g_node [0:1];
    real v_rest;
    localparam int NAMES = 15;
    int  lines [0:NAMES-1];   // lines read of each name, in the order below

    task automatic load(input string path);
        int fd, got, i, k;
        real value;
        string name;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "no parameter file %s", path);
        for (int n = 0; n < NAMES; n++) lines[n] = 0;
        while (!$feof(fd)) begin
            got = $fscanf(fd, "%s %d %d %g\n", name, i, k, value);
            if (got != 4 || $isunknown(i) || $isunknown(k))
                $fatal(1, "%s: a line is not 'name index index value'", path);
            if      (name == "current")   begin current[i] = value;   lines[0]++;  end
            else if (name == "delay")     begin delay[i][k] = value;  lines[1]++;  end
            else if (name == "width")     begin width[i] = value;     lines[2]++;  end
            else if (name == "kappa_new") begin kappa_new[i] = value; lines[3]++;  end
            else if (name == "kappa_old") begin kappa_old[i] = value; lines[4]++;  end
            else if (name == "hold_on")   begin hold_on[i] = value;   lines[5]++;  end
            else if (name == "hold_off")  begin hold_off[i] = value;  lines[6]++;  end
            else if (name == "shift")     begin shift[i][k] = value;  lines[7]++;  end
            else if (name == "c_on")      begin c_on[i] = value;      lines[8]++;  end
            else if (name == "c_off")     begin c_off[i] = value;     lines[9]++;  end
            else if (name == "g_on")      begin g_on[i] = value;      lines[10]++; end
            else if (name == "g_off")     begin g_off[i] = value;     lines[11]++; end
            else if (name == "c_node")    begin c_node[i] = value;    lines[12]++; end
            else if (name == "g_node")    begin g_node[i] = value;    lines[13]++; end
            else if (name == "v_rest")    begin v_rest = value;       lines[14]++; end
            else $fatal(1, "%s: unknown parameter %s", path, name);
        end
        $fclose(fd);
    endtask

    // the static part needs the currents alone; the dynamic part every element of each name once
    function automatic logic complete(input logic dynamic);
        int want [0:NAMES-1];
        want = '{CELLS, 8 * CELLS, CELLS, 8, 8, 4, 4, 64, CELLS, CELLS, CELLS, CELLS, 2, 2, 1};
        complete = lines[0] == CELLS;
        if (dynamic)
            for (int n = 0; n < NAMES; n++) complete &= lines[n] == want[n];
    endfunction

    // static level: the steered currents into the loads
    logic [34:0] steer;
    always @* steer = ck ? b : r;
    always @* begin
        v_out = 0.0;
        for (int j = 0; j < CELLS; j++)
            v_out += steer[j] ? R_L * current[j] : -R_L * current[j];
    end

    // latches. Each takes its input at the clock edge. Its delay follows the value that this input had at
    // the latch's previous edge of the same kind, whose charge the inner nodes of its clocked stacks hold.
    logic [34:0] state, last_b, last_r;
    real t_edge [0:CELLS-1];       // 50% crossing of the cell's last transfer or held-cell event
    int  event_type [0:CELLS-1];   // switch type of the last transfer, or -1 - (2 edge + state) if held
    logic running;

    // The output nodes see a cell's current on the node that lands names (outp for 1). A cell away from
    // its edges adds its current and pin admittances to the sums per node below; it leaves them FAR
    // logistic widths before its edge's crossing and returns FAR after it.
    logic [34:0] lands;
    real i_rest [0:1];
    real c_rest [0:1];
    real g_rest [0:1];
    int  active [0:CELLS-1];
    int  n_active;
    real edge_share [0:CELLS-1];   // an active cell's logistic share and its integral at the step's start
    real edge_area [0:CELLS-1];
    logic [34:0] pending;          // cells with an event at the last edge, not yet active
    real t_wake;

    task automatic rest(input int j, input real sign);
        int at, away;
        at = !lands[j];            // node index: 0 outp, 1 outn
        away = lands[j];
        i_rest[at] += sign * current[j];
        c_rest[at] += sign * c_on[j];
        c_rest[away] += sign * c_off[j];
        g_rest[at] += sign * g_on[j];
        g_rest[away] += sign * g_off[j];
    endtask

    task automatic start(input logic [34:0] b0, input logic [34:0] r0);
        state = r0;
        lands = r0;
        last_b = b0;
        last_r = r0;
        pending = '0;
        n_active = 0;
        for (int k = 0; k < 2; k++) begin
            i_rest[k] = 0.0;
            c_rest[k] = c_node[k];
            g_rest[k] = 0.0;
        end
        for (int j = 0; j < CELLS; j++) rest(j, 1.0);
        v_p = (i_rest[0] + g_rest[0] * v_rest) / (g_rest[0] + g_node[0]);
        v_n = (i_rest[1] + g_rest[1] * v_rest) / (g_rest[1] + g_node[1]);
        running = 1'b1;
    endtask

    task automatic take(input int which, input logic [34:0] word);
        int n, type_;
        real at_edge;
        logic [34:0] last;
        if (pending != 0) $fatal(1, "a clock edge came before the last edge's cells began to switch");
        last = which == EDGE_R ? last_b : last_r;
        at_edge = $realtime * 1e-9;
        n = 0;
        for (int j = 0; j < MSB; j++) n += word[j] != state[j];
        t_wake = at_edge + 1.0;
        for (int j = 0; j < CELLS; j++) begin
            if (word[j] != state[j]) begin
                type_ = 4 * which + 2 * !word[j] + (word[j] != last[j]);
                event_type[j] = type_;
                t_edge[j] = at_edge + delay[j][type_] + shift[which][n];
                pending[j] = 1'b1;
            end else if (word[j] != last[j]) begin
                event_type[j] = -1 - (2 * which + word[j]);
                t_edge[j] = at_edge + delay[j][4 * which + 2 * !word[j]] + shift[which][n];
                pending[j] = 1'b1;
            end
            if (pending[j] && t_edge[j] - FAR * width[j] < t_wake) t_wake = t_edge[j] - FAR * width[j];
        end
        state = word;
        if (which == EDGE_R) last_b = word;
        else last_r = word;
    endtask

    always @(posedge ck) if (running) take(EDGE_R, b);
    always @(negedge ck) if (running) take(EDGE_F, r);

    task automatic wake;
        for (int j = 0; j < CELLS; j++)
            if (pending[j]) begin
                rest(j, -1.0);
                lands[j] = state[j];
                edge_share[j] = 0.0;
                edge_area[j] = 0.0;
                active[n_active] = j;
                n_active++;
            end
        pending = '0;
    endtask

    // Each output node over a time step, with the cells' currents averaged over the step:
    //   C dV/dt = I - G (V - v_rest) - g_node V
    // I the currents steered to the node and their charge errors, G and C the cells' pin admittances as
    // they are steered (their share during a transfer), C also the node's own.
    real i_node [0:1];
    real c [0:1];
    real g [0:1];
    real on, x, e, q, target;
    int  j, at, away;
    task step(input real now);
        if (pending != 0 && now + DT > t_wake) wake();
        for (int k = 0; k < 2; k++) begin
            i_node[k] = i_rest[k];
            c[k] = c_rest[k];
            g[k] = g_rest[k];
        end
        for (int a = n_active - 1; a >= 0; a--) begin
            j = active[a];
            at = !lands[j];
            away = lands[j];
            // logistic edge at the step's end: share 1 / (1 + exp(-x)), its integral width ln(1 + exp(x))
            x = (now + DT - t_edge[j]) / width[j];
            e = $exp(x);
            q = e / (1.0 + e) - edge_share[j];
            on = x > FAR ? x - edge_area[j] : $ln(1.0 + e) - edge_area[j];
            edge_share[j] += q;
            edge_area[j] += on;
            on *= width[j] / DT;
            if (event_type[j] >= 0) begin
                i_node[at] += current[j] * (on + kappa_new[event_type[j]] * q / DT);
                i_node[away] += current[j] * (1.0 - on + kappa_old[event_type[j]] * q / DT);
            end else begin
                on = 1.0;
                i_node[at] += current[j] * (1.0 + hold_on[-1 - event_type[j]] * q / DT);
                i_node[away] += current[j] * hold_off[-1 - event_type[j]] * q / DT;
            end
            c[at] += on * c_on[j] + (1.0 - on) * c_off[j];
            c[away] += on * c_off[j] + (1.0 - on) * c_on[j];
            g[at] += on * g_on[j] + (1.0 - on) * g_off[j];
            g[away] += on * g_off[j] + (1.0 - on) * g_on[j];
            if (x > FAR) begin
                rest(j, 1.0);
                n_active--;
                active[a] = active[n_active];
            end
        end
        target = (i_node[0] + g[0] * v_rest) / (g[0] + g_node[0]);
        v_p = target + (v_p - target) * $exp(-(g[0] + g_node[0]) * DT / c[0]);
        target = (i_node[1] + g[1] * v_rest) / (g[1] + g_node[1]);
        v_n = target + (v_n - target) * $exp(-(g[1] + g_node[1]) * DT / c[1]);
    endtask

    // v_p and v_n at time t, from the step that ends there
    always begin
        #(DT * 1e9);
        if (running) step($realtime * 1e-9 - DT);
    end
endmodule
