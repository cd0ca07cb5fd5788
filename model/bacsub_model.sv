// bacsub real-number model

`timescale 1ns / 1ps

module bacsub_model (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic        WE,
    input  logic [6:0]  A,
    input  logic [15:0] D,
    input  logic        CAL,
    output logic [15:0] Q,
    output logic        CAL_DONE,
    output logic [3:0]  CODE
);

    localparam int ROWS = 128;
    localparam int BITS = 16;
    localparam int POINTS = 256;
    localparam int SLOPES = 8;

    // Current tables against the bitline voltage, one row each
    localparam int READ0 = 0;      // selected cell storing 0, into VSS
    localparam int READ1 = 1;      // selected cell storing 1, into VSS
    localparam int STACK0 = 2;     // unselected stack storing 0, into VSS
    localparam int STACK1 = 3;     // unselected stack storing 1, into VSS
    localparam int MARGIN = 4;     // margin device, from VDD
    localparam int UNIT = 5;       // code bits 0 to 3 (5 to 8), from VDD
    localparam int BANK_OFF = 9;   // bank with every device off, from VDD
    localparam int CLAMP_ON = 10;  // clamp device on, into VSS
    localparam int CLAMP_OFF = 11;

    // Tables derived from them: the bank and clamp on RBL as the lines stand, the
    // unselected stacks, and a selected cell over its own stack
    localparam int LINES = 12;     // bank less clamp
    localparam int BANK = 13;      // bank alone, for the energy
    localparam int BASE = 14;      // every stack storing 1
    localparam int DELTA = 15;     // one stack storing 0 over one storing 1
    localparam int CELL0 = 16;
    localparam int CELL1 = 17;
    localparam int TABLES = 18;

    // Steps: each bitline moves about 1 mV near the trip and 5 mV elsewhere
    localparam real DV_NEAR = 1e-3;
    localparam real DV_FAR = 5e-3;
    localparam real NEAR = 20e-3;
    localparam real DT_MIN = 0.1;
    localparam real DT_MAX = 20.0;
    localparam real DV_PROBE = 1e-3;

    // Block figures, read from the parameter file
    real vdd;
    int  points;
    real table_of [TABLES][POINTS];
    real c_rbl, c_rblr, v_trip, v_trip_replica;
    real slope_of [2][SLOPES], delay_of [2][SLOPES];   // 0 rising, 1 falling RBL
    int  curve_points [2];
    real t_rwl_on, t_rwl_off, t_bank_on, t_bank_off;
    real t_wwl_on, t_wwl_off, t_clamp_on, t_clamp_off, t_write;
    real e_read_periph, e_write_periph, e_idle_periph, p_static, i_az_offset;

    // Array, registers and the search logic's lines
    logic [BITS-1:0] array [ROWS];
    int              zeros [BITS];
    logic [6:0]      address_q, write_row;
    logic [BITS-1:0] data_q, write_word;
    logic            read_q, write_q;
    logic            rd_next, wr_next, az, park, rep_q;
    logic [3:0]      cmpb_replica;

    // Analog state
    real     rbl [BITS];
    real     rblr;
    int      rwl_old, rwl_new;     // rows whose read wordline is high, -1 for none
    logic    bank_on, clamp_on, wwl_open;
    realtime wwl_opened;
    real     due [BITS];           // time of the last Q change
    logic    due_value [BITS];
    real     energy;
    int      cycles;

    bacsub_ctrl search (
        .CLK(CLK), .RST_N(RST_N), .EN(EN), .WE(WE), .CAL(CAL), .REP_Q(rep_q),
        .RD_NEXT(rd_next), .WR_NEXT(wr_next), .AZ(az), .PARK(park),
        .CAL_DONE(CAL_DONE), .CMPB_R(cmpb_replica), .CODE(CODE)
    );

    // Read the parameter file
    task automatic read_table(input int handle, input int index);
        real value;
        for (int n = 0; n < points; n++) begin
            if ($fscanf(handle, "%f", value) != 1) $fatal(1, "model: short table %0d", index);
            table_of[index][n] = value;
        end
    endtask

    task automatic read_curve(input int handle, input int side);
        int count;
        real slope, delay;
        if ($fscanf(handle, "%d", count) != 1 || count < 2 || count > SLOPES)
            $fatal(1, "model: bad sense curve");
        curve_points[side] = count;
        for (int n = 0; n < count; n++) begin
            if ($fscanf(handle, "%f %f", slope, delay) != 2) $fatal(1, "model: short sense curve");
            slope_of[side][n] = slope;
            delay_of[side][n] = delay;
        end
    endtask

    initial begin : load
        // Icarus compares strings read by $fscanf only as packed vectors
        logic [8*256-1:0] file;
        logic [8*32-1:0] name;
        int handle, found;
        real value;
        if (!$value$plusargs("parameters=%s", file)) file = "bacsub_model.params";
        handle = $fopen(file, "r");
        if (handle == 0) $fatal(1, "model: no parameter file %s", file);
        points = 0;
        found = 0;
        while ($fscanf(handle, "%s", name) == 1) begin
            found++;
            case (name)
                "points":      void'($fscanf(handle, "%d", points));
                "i_read0":     read_table(handle, READ0);
                "i_read1":     read_table(handle, READ1);
                "i_stack0":    read_table(handle, STACK0);
                "i_stack1":    read_table(handle, STACK1);
                "i_margin":    read_table(handle, MARGIN);
                "i_unit0":     read_table(handle, UNIT);
                "i_unit1":     read_table(handle, UNIT + 1);
                "i_unit2":     read_table(handle, UNIT + 2);
                "i_unit3":     read_table(handle, UNIT + 3);
                "i_bank_off":  read_table(handle, BANK_OFF);
                "i_clamp_on":  read_table(handle, CLAMP_ON);
                "i_clamp_off": read_table(handle, CLAMP_OFF);
                "sense_rise":  read_curve(handle, 0);
                "sense_fall":  read_curve(handle, 1);
                default: begin
                    if ($fscanf(handle, "%f", value) != 1) $fatal(1, "model: no value for %s", name);
                    case (name)
                        "vdd":             vdd = value;
                        "c_rbl":           c_rbl = value;
                        "c_rblr":          c_rblr = value;
                        "v_trip":          v_trip = value;
                        "v_trip_replica":  v_trip_replica = value;
                        "t_rwl_on":        t_rwl_on = value;
                        "t_rwl_off":       t_rwl_off = value;
                        "t_bank_on":       t_bank_on = value;
                        "t_bank_off":      t_bank_off = value;
                        "t_wwl_on":        t_wwl_on = value;
                        "t_wwl_off":       t_wwl_off = value;
                        "t_clamp_on":      t_clamp_on = value;
                        "t_clamp_off":     t_clamp_off = value;
                        "t_write":         t_write = value;
                        "e_read_periph":   e_read_periph = value;
                        "e_write_periph":  e_write_periph = value;
                        "e_idle_periph":   e_idle_periph = value;
                        "p_static":        p_static = value;
                        "i_az_offset":     i_az_offset = value;
                        default: $fatal(1, "model: unknown parameter %s", name);
                    endcase
                end
            endcase
        end
        $fclose(handle);
        for (int n = 0; n < points; n++) begin
            table_of[BASE][n] = ROWS * table_of[STACK1][n];
            table_of[DELTA][n] = table_of[STACK0][n] - table_of[STACK1][n];
            table_of[CELL0][n] = table_of[READ0][n] - table_of[STACK0][n];
            table_of[CELL1][n] = table_of[READ1][n] - table_of[STACK1][n];
        end
        if (found != 34 || points < 2 || vdd <= 0 || c_rbl <= 0 || c_rblr <= 0)
            $fatal(1, "model: incomplete parameter file %s", file);
    end

    // Interpolate a current table at a bitline voltage
    function real at(input int index, input real v);
        real position, fraction;
        int n;
        position = v / vdd * (points - 1);
        if (position <= 0) return table_of[index][0];
        if (position >= points - 1) return table_of[index][points - 1];
        n = $rtoi(position);
        fraction = position - n;
        return table_of[index][n] + fraction * (table_of[index][n + 1] - table_of[index][n]);
    endfunction

    // Interpolate the sense delay in the logarithm of the bitline's slope (V/us)
    function automatic real sense_delay(input int side, input real slope);
        real fraction;
        if (slope <= slope_of[side][0]) return delay_of[side][0];
        for (int n = 1; n < curve_points[side]; n++)
            if (slope <= slope_of[side][n]) begin
                fraction = $ln(slope / slope_of[side][n - 1])
                         / $ln(slope_of[side][n] / slope_of[side][n - 1]);
                return delay_of[side][n - 1] + fraction * (delay_of[side][n] - delay_of[side][n - 1]);
            end
        return delay_of[side][curve_points[side] - 1];
    endfunction

    // Bank current from VDD: I_off plus each code bit's unit; margin while reading
    function real bank_current(input logic [3:0] code, input logic margin, input real v);
        real current;
        current = at(BANK_OFF, v);
        for (int k = 0; k < 4; k++)
            if (code[k]) current += at(UNIT + k, v) - at(BANK_OFF, v);
        if (margin) current += at(MARGIN, v) - at(BANK_OFF, v);
        return current;
    endfunction

    // Net current into one read bitline
    function real bitline_current(input int column, input real v);
        real current;
        int row;
        current = at(LINES, v) - at(BASE, v) - zeros[column] * at(DELTA, v);
        for (int w = 0; w < 2; w++) begin
            row = w == 0 ? rwl_old : rwl_new;
            if (row >= 0 && !(w == 1 && rwl_old == row))
                current -= array[row][column] === 1'b0 ? at(CELL0, v) : at(CELL1, v);
        end
        return current;
    endfunction

    // Rebuild the line tables after the bank or the clamp moves
    task automatic update_lines();
        for (int n = 0; n < points; n++) begin
            table_of[BANK][n] = bank_current(bank_on ? CODE : 4'd0, bank_on, n * vdd / (points - 1));
            table_of[LINES][n] = table_of[BANK][n] - table_of[clamp_on ? CLAMP_ON : CLAMP_OFF][n];
        end
    endtask

    // Count the zeros of each column, which set its leakage
    task automatic count_zeros();
        for (int c = 0; c < BITS; c++) begin
            zeros[c] = 0;
            for (int r = 0; r < ROWS; r++) if (array[r][c] === 1'b0) zeros[c]++;
        end
    endtask

    // Load the array, for benches that start from stored data
    task automatic preload(input int row, input logic [BITS-1:0] word);
        array[row] = word;
        count_zeros();
    endtask

    // Register the access at the rising edge
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            read_q  <= 1'b0;
            write_q <= 1'b0;
        end else begin
            read_q  <= rd_next;
            write_q <= wr_next;
        end
    end

    always_ff @(posedge CLK) begin
        address_q <= A;
        data_q    <= D;
    end

    // Hand the last read row to the closing wordline, then decode the new one
    always @(posedge CLK) begin
        rwl_old = rwl_new;
        rwl_new = -1;
        rwl_old <= #(t_rwl_off) -1;
        if (rd_next && RST_N) begin
            rwl_new <= #(t_rwl_on) int'(A);
            bank_on <= #(t_bank_on) 1'b1;
        end else begin
            bank_on <= #(t_bank_off) 1'b0;
        end
    end

    // Open the write wordline and the clamp in the low phase of a write cycle
    always @(negedge CLK) begin
        if (write_q) begin
            write_row  = address_q;
            write_word = data_q;
            clamp_on   <= #(t_clamp_on) 1'b1;
            wwl_open   <= #(t_wwl_on) 1'b1;
            wwl_opened = $realtime + t_wwl_on;
        end
    end

    // Close them after the rising edge; a cell takes the word if WWL was open long enough
    always @(posedge CLK) begin
        if (write_q) begin
            clamp_on <= #(t_clamp_off) 1'b0;
            #(t_wwl_off);
            wwl_open = 1'b0;
            array[write_row] = ($realtime - wwl_opened >= t_write) ? write_word : 'x;
            count_zeros();
        end
    end

    // Cut a write at reset: the write register clears and WE_PH falls with it, so the
    // wordline and the clamp must not wait for the next edge
    always @(negedge RST_N) begin
        if (wwl_open) begin
            wwl_open = 1'b0;
            array[write_row] = ($realtime - wwl_opened >= t_write) ? write_word : 'x;
            count_zeros();
        end
        clamp_on <= #(t_clamp_off) 1'b0;
    end

    // Add each cycle's periphery energy
    always @(posedge CLK) begin
        if (RST_N) begin
            cycles++;
            if (read_q) energy += e_read_periph;
            else if (write_q) energy += e_write_periph;
            else energy += e_idle_periph;
        end
    end

    // Integrate every read bitline and the replica's
    initial begin : bitlines
        real current [BITS], conductance [BITS];
        real v_last, dt, dt_limit, limit, t_cross, replica;
        realtime t_start;
        logic [5:0] lines_last;
        for (int r = 0; r < ROWS; r++) array[r] = 'x;
        for (int c = 0; c < BITS; c++) begin
            rbl[c] = 0.0;
            due[c] = 0.0;
            zeros[c] = 0;
        end
        rblr = 0.0;
        rwl_old = -1;
        rwl_new = -1;
        bank_on = 1'b0;
        clamp_on = 1'b0;
        wwl_open = 1'b0;
        energy = 0.0;
        cycles = 0;
        Q = '0;
        rep_q = 1'b0;
        dt = DT_MIN;
        #(DT_MIN / 2);
        update_lines();
        forever begin
            // dV/dt = (I_code + I_mrg - I_leak - I_cell - I_clamp) / C_RBL
            if ({bank_on, clamp_on, CODE} !== lines_last) begin
                update_lines();
                lines_last = {bank_on, clamp_on, CODE};
            end
            dt_limit = DT_MAX;
            for (int c = 0; c < BITS; c++) begin
                current[c] = bitline_current(c, rbl[c]);
                conductance[c] = (current[c] - bitline_current(c, rbl[c] + DV_PROBE)) / DV_PROBE;
                if (conductance[c] < 0.0) conductance[c] = 0.0;
                limit = ($abs(rbl[c] - v_trip) < NEAR ? DV_NEAR : DV_FAR) * c_rbl
                      / ($abs(current[c]) + 1e-15) * 1e9;
                if (limit < dt_limit) dt_limit = limit;
            end
            if (!park && !az) begin
                replica = bank_current(~cmpb_replica, 1'b0, rblr)
                        - (ROWS - 1) * at(STACK0, rblr) - at(CLAMP_OFF, rblr) - i_az_offset;
            end

            // Wait for the step, or less if a line moves
            dt = dt_limit < DT_MIN ? DT_MIN : dt_limit;
            t_start = $realtime;
            fork
                #(dt);
                @(rwl_old or rwl_new or bank_on or clamp_on or CODE or park or az or cmpb_replica);
            join_any
            disable fork;
            dt = $realtime - t_start;

            // Step each bitline semi-implicitly, so that a cell holding RBL against the bank
            // settles there without ringing at any step
            for (int c = 0; c < BITS; c++) begin
                v_last = rbl[c];
                rbl[c] = v_last + current[c] * dt * 1e-9 / (c_rbl + conductance[c] * dt * 1e-9);
                if (rbl[c] < 0.0) rbl[c] = 0.0;
                if (rbl[c] > vdd) rbl[c] = vdd;
                energy += vdd * at(BANK, v_last) * dt * 1e-9;

                // Sense: Q follows RBL across the trip after a slope-dependent delay
                if ((v_last < v_trip) != (rbl[c] < v_trip)) begin
                    t_cross = t_start + dt * (v_trip - v_last) / (rbl[c] - v_last);
                    due_value[c] = rbl[c] >= v_trip;
                    due[c] = t_cross + sense_delay(due_value[c] ? 0 : 1,
                                                   $abs(current[c]) / c_rbl * 1e-6);
                    if (due[c] <= $realtime) Q[c] = due_value[c];
                    else Q[c] <= #(due[c] - $realtime) due_value[c];
                end
            end

            // Replica: parked at VSS, held at its trip by the auto-zero switch, or moved by
            // I_code - I_leak in the low phase. The switches' charge at release shifts the
            // flip by i_az_offset, the net current at which the replica block flips.
            if (park) rblr = 0.0;
            else if (az) rblr = v_trip_replica;
            else rblr += replica / c_rblr * dt * 1e-9;
            rep_q = rblr > v_trip_replica;
        end
    end

    // Average supply power of the cycles so far (uW)
    function automatic real power_uw(input real period_ns);
        if (cycles == 0) return 0.0;
        return (energy / (cycles * period_ns * 1e-9) + p_static) * 1e6;
    endfunction

endmodule
