// bacsub model: full-array patterns

`timescale 1ns / 1ps

module patterns_tb;

    localparam real PERIOD = 1000.0;
    localparam int ROWS = 128;

    `include "model_harness.svh"

    logic [15:0] expected_of [ROWS];
    logic [15:0] expected;
    logic        pending = 1'b0;
    realtime     registered_at;
    int          errors, reads, total_errors = 0;
    real         worst_ns;

    // Clock: edge k at (k + 0.5) us
    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // One cycle: inputs set after the last edge, registered at the next one, where the
    // word of the read before is captured as the user's flop would
    task automatic cycle(input logic enable, input logic write, input int row,
                         input logic [15:0] word);
        real access;
        en = enable;
        we = write;
        a = row[6:0];
        d = word;
        @(posedge clk);
        if (pending) begin
            reads++;
            errors += $countones(q ^ expected);
            access = 0.0;
            for (int c = 0; c < 16; c++)
                if (dut.due[c] > registered_at && dut.due[c] - registered_at > access)
                    access = dut.due[c] - registered_at;
            if (access > worst_ns) worst_ns = access;
        end
        pending = enable && !write;
        registered_at = $realtime;
        if (pending) expected = expected_of[row];
        if (enable && write) expected_of[row] = word;
        #50;
    endtask

    task automatic write_row(input int row, input logic [15:0] word);
        cycle(1'b1, 1'b1, row, word);
    endtask

    task automatic read_row(input int row);
        cycle(1'b1, 1'b0, row, '0);
    endtask

    task automatic report(input string name);
        cycle(1'b0, 1'b0, 0, '0);
        pending = 1'b0;
        $display("pattern %s errors %0d reads %0d worst_access_ns %0.1f", name, errors, reads, worst_ns);
        total_errors += errors;
        errors = 0;
        reads = 0;
        worst_ns = 0.0;
    endtask

    function automatic logic [15:0] checker_word(input int row, input logic inverse);
        return ((row % 2) ^ inverse) ? 16'haaaa : 16'h5555;
    endfunction

    initial begin
        errors = 0;
        reads = 0;
        worst_ns = 0.0;

        // Reset and calibrate
        #10 rst_n = 1'b0;
        #40 rst_n = 1'b1;
        #50 cal = 1'b1;
        #(PERIOD - 100) cal = 1'b0;
        repeat (20) @(posedge clk);
        if (cal_done !== 1'b1) $fatal(1, "patterns: CAL_DONE low after 20 cycles");
        $display("code %0d", code);
        #50;

        // Solid and checkerboard patterns: write every word, then read every word
        for (int r = 0; r < ROWS; r++) write_row(r, '0);
        for (int r = 0; r < ROWS; r++) read_row(r);
        report("all0");
        for (int r = 0; r < ROWS; r++) write_row(r, '1);
        for (int r = 0; r < ROWS; r++) read_row(r);
        report("all1");
        for (int r = 0; r < ROWS; r++) write_row(r, checker_word(r, 1'b0));
        for (int r = 0; r < ROWS; r++) read_row(r);
        report("checkerboard");
        for (int r = 0; r < ROWS; r++) write_row(r, checker_word(r, 1'b1));
        for (int r = 0; r < ROWS; r++) read_row(r);
        report("inverse_checkerboard");

        // March C-: up/down (w0); up (r0, w1); up (r1, w0); down (r0, w1); down (r1, w0); (r0)
        for (int r = 0; r < ROWS; r++) write_row(r, '0);
        for (int r = 0; r < ROWS; r++) begin read_row(r); write_row(r, '1); end
        for (int r = 0; r < ROWS; r++) begin read_row(r); write_row(r, '0); end
        for (int r = ROWS - 1; r >= 0; r--) begin read_row(r); write_row(r, '1); end
        for (int r = ROWS - 1; r >= 0; r--) begin read_row(r); write_row(r, '0); end
        for (int r = 0; r < ROWS; r++) read_row(r);
        report("march_c_minus");

        $display("power_uw %0.3f", dut.power_uw(PERIOD));
        $display("bit_errors %0d", total_errors);
        $finish;
    end

endmodule
