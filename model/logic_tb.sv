// bacsub logic bench on the model

`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 1000.0;
    localparam real LAUNCH = 50.0;
    localparam int  MAX_EDGES = 40;

    `include "model_harness.svh"

    int checks = 0;
    int failed = 0;
    int search_edge = 0;
    int stop_code;
    int force_mode = 0;
    logic force_value;

    // Clock, with REP_Q moved at a rising edge on request
    initial begin
        #(PERIOD / 2);
        forever begin
            // Force ahead of the edge's events, so the flop takes the new value
            if (force_mode == 1) force dut.rep_q = force_value;
            clk = 1'b1;
            // Force after them, so the flop keeps the old value
            if (force_mode == 2) begin
                #0;
                force dut.rep_q = force_value;
            end
            if (force_mode != 0) begin
                force_mode = 0;
                #1 release dut.rep_q;
                #(PERIOD / 2 - 1);
            end else
                #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failed++;
            $display("FAIL at %0.1f us: %s", $realtime / 1000.0, what);
        end
    endtask

    // Count the unknown bits of the macro's and the search logic's outputs
    function automatic int unknown_bits();
        logic [33:0] lines;
        int count;
        lines = {q, cal_done, code, dut.rd_next, dut.wr_next, dut.az, dut.park,
                 dut.cmpb_replica, dut.search.CAL_DONE, dut.search.CODE};
        count = 0;
        for (int n = 0; n < $bits(lines); n++) if (lines[n] !== 1'b0 && lines[n] !== 1'b1) count++;
        return count;
    endfunction

    // Stored word of each row
    function automatic logic [15:0] pattern(input int row);
        logic [6:0] r;
        r = row[6:0];
        return 16'h9c35 ^ {r, ~r, r[1:0]};
    endfunction

    // Offer inputs one launch delay after an edge, register them at the next edge and
    // return Q as the processor captures it there
    task automatic step(input logic enable, input logic write, input int row,
                        input logic [15:0] word, output logic [15:0] captured);
        en = enable;
        we = write;
        a = row[6:0];
        d = word;
        @(posedge clk);
        captured = q;
        search_edge++;
        #(LAUNCH);
        en = 1'b0;
        we = 1'b0;
        check(unknown_bits() == 0, "no unknown output");
    endtask

    task automatic idle(input int cycles);
        logic [15:0] captured;
        repeat (cycles) step(1'b0, 1'b0, 0, '0, captured);
    endtask

    // Read a row and compare the word captured at the next edge
    task automatic read_row(input int row, input logic [15:0] expected, input string what);
        logic [15:0] captured;
        step(1'b1, 1'b0, row, '0, captured);
        step(1'b0, 1'b0, 0, '0, captured);
        check(captured === expected,
              $sformatf("%s: row %0d read %h, expected %h", what, row, captured, expected));
    endtask

    task automatic write_row(input int row, input logic [15:0] word);
        logic [15:0] captured;
        step(1'b1, 1'b1, row, word, captured);
    endtask

    // Raise CAL for the next edge, the search's edge 0
    task automatic raise_cal();
        cal = 1'b1;
        search_edge = -1;
    endtask

    // Step to the edge that raises CAL_DONE; drop CAL after edge 1 and, with again set,
    // raise it once more from edge 3 to edge 5; return the edge count
    task automatic finish_search(input bit again, output int cycles);
        logic [15:0] captured;
        while (search_edge < 1 || (search_edge < MAX_EDGES && cal_done !== 1'b1)) begin
            if (search_edge >= 1) cal = 1'b0;
            if (again && search_edge >= 2 && search_edge < 5) cal = 1'b1;
            step(1'b0, 1'b0, 0, '0, captured);
            if (search_edge >= 1 && cal_done !== 1'b1)
                check(cal_done === 1'b0, "CAL_DONE low while searching");
        end
        cal = 1'b0;
        cycles = search_edge;
    endtask

    // Check a finished search against the stop code
    task automatic check_search(input int cycles, input string what);
        int expected_cycles;
        expected_cycles = stop_code + 2 > 16 ? 16 : stop_code + 2;
        $display("%s: code %0d after %0d cycles", what, code, cycles);
        check(cal_done === 1'b1, $sformatf("%s: CAL_DONE high", what));
        check(code === 4'(stop_code), $sformatf("%s: code %0d, expected %0d", what, code, stop_code));
        check(cycles == expected_cycles,
              $sformatf("%s: %0d cycles, expected %0d", what, cycles, expected_cycles));
        idle(3);
        check(cal_done === 1'b1 && code === 4'(stop_code), $sformatf("%s: no second search", what));
    endtask

    task automatic search(input bit again, input string what);
        int cycles;
        raise_cal();
        finish_search(again, cycles);
        check_search(cycles, what);
    endtask

    // Pulse RST_N in a low phase with the clock running
    task automatic reset_pulse();
        @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #10;
        check(cal_done === 1'b0 && code === 4'd0, "reset clears CAL_DONE and CODE at once");
        check(unknown_bits() == 0, "no unknown output in reset");
        @(posedge clk);
        @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
        @(posedge clk);
        #(LAUNCH);
        check(cal_done === 1'b0 && code === 4'd0, "CAL_DONE and CODE clear after reset");
        check(unknown_bits() == 0, "no unknown output after reset");
    endtask

    // Move REP_Q at the edge that samples code j, to value; the search must end at j or j + 1
    task automatic edge_sample(input int j, input logic value, input int mode, input string what);
        int cycles;
        raise_cal();
        fork
            begin
                wait (search_edge == j);
                force_value = value;
                force_mode = mode;
            end
            finish_search(1'b0, cycles);
        join
        $display("%s: code %0d after %0d cycles", what, code, cycles);
        check(cal_done === 1'b1 && (code === 4'(j) || code === 4'(j + 1)),
              $sformatf("%s: code %0d, expected %0d or %0d", what, code, j, j + 1));
        check(unknown_bits() == 0, $sformatf("%s: no unknown output", what));
        idle(2);
    endtask

    logic [15:0] captured;
    int cycles, full;

    initial begin
        if (!$value$plusargs("stop=%d", stop_code)) $fatal(1, "logic_tb: no +stop");
        full = $test$plusargs("full");
        for (int r = 0; r < 128; r++) dut.preload(r, pattern(r));

        #(PERIOD / 4);
        rst_n = 1'b0;
        #(PERIOD);
        rst_n = 1'b1;
        @(posedge clk);
        #(LAUNCH);

        if (!full) begin
            search(1'b0, "search");
        end else begin
            // Accesses before the first search are ignored
            write_row(5, ~pattern(5));
            read_row(9, '0, "read before CAL_DONE");
            idle(2);
            check(dut.array[5] === pattern(5), "write before CAL_DONE leaves row 5");
            check(q === '0, "read before CAL_DONE leaves Q");

            search(1'b0, "first search");

            // Write and read back
            write_row(3, 16'h0000);
            write_row(64, 16'hffff);
            write_row(127, 16'h5a3c);
            read_row(3, 16'h0000, "write then read");
            read_row(64, 16'hffff, "write then read");
            read_row(127, 16'h5a3c, "write then read");
            read_row(100, pattern(100), "read of a stored row");

            // CAL raised with a read: done at edge 0, dropped at edge 1
            step(1'b1, 1'b0, 64, '0, captured);
            raise_cal();
            step(1'b1, 1'b0, 3, '0, captured);
            step(1'b1, 1'b0, 64, '0, captured);
            check(captured === 16'h0000, $sformatf("read at the search's edge 0: Q %h", captured));
            cal = 1'b0;
            step(1'b0, 1'b0, 0, '0, captured);
            check(captured === 16'h0000, $sformatf("read at edge 1 dropped: Q %h", captured));
            finish_search(1'b0, cycles);
            check_search(cycles, "search with reads");

            // CAL raised with a write: done at edge 0, dropped at edge 1; CAL again mid-search
            raise_cal();
            write_row(20, 16'h1234);
            write_row(21, 16'h4321);
            finish_search(1'b1, cycles);
            check_search(cycles, "search with writes and a second CAL");
            check(dut.array[20] === 16'h1234, "write at the search's edge 0 done");
            check(dut.array[21] === pattern(21), "write at edge 1 dropped");
            read_row(20, 16'h1234, "read after the search");

            // Reset in the middle of a search, then a full search
            raise_cal();
            idle(2);
            cal = 1'b0;
            idle(2);
            reset_pulse();
            check(dut.park === 1'b1 && dut.cmpb_replica === 4'hf, "reset stops the search and parks the replica");
            write_row(22, 16'h0f0f);
            idle(1);
            check(dut.array[22] === pattern(22), "write after reset before CAL_DONE dropped");
            search(1'b0, "search after reset");
            read_row(127, 16'h5a3c, "read after the new search");

            // Reset in the low phase of a write cycle, then a search and reads
            write_row(30, 16'h00ff);
            reset_pulse();
            search(1'b0, "search after a reset in a write cycle");
            read_row(64, 16'hffff, "read after a reset in a write cycle");
            read_row(3, 16'h0000, "read after a reset in a write cycle");

            // REP_Q moving at the rising edge that samples it
            if (stop_code >= 1 && stop_code <= 14) begin
                edge_sample(stop_code - 1, 1'b1, 1, "REP_Q rising at the edge, taken");
                edge_sample(stop_code - 1, 1'b1, 2, "REP_Q rising at the edge, missed");
                edge_sample(stop_code, 1'b0, 1, "REP_Q falling at the edge, taken");
                edge_sample(stop_code, 1'b0, 2, "REP_Q falling at the edge, missed");
            end else
                check(1'b0, "the full run needs a stop code from 1 to 14");
        end

        $display("checks %0d failed %0d", checks, failed);
        $finish;
    end

    // Stop a hung run
    initial begin
        #(PERIOD * 1000);
        $display("FAIL: time-out");
        $display("checks %0d failed %0d", checks, failed + 1);
        $finish;
    end

endmodule
