// bacsub_ctrl search testbench
`timescale 1ns / 1ps

module ctrl_search_tb;

    localparam int PERIOD = 1000;
    localparam int MAX_EDGES = 40;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic        EN = 1'b0;
    logic        WE = 1'b0;
    logic        CAL = 1'b0;
    logic        REP_Q = 1'b0;
    logic        RD_NEXT, WR_NEXT, AZ, PARK, CAL_DONE;
    logic [3:0]  CMPB_R, CODE;

    int passed = 0;
    int failed = 0;
    int flip_code = 0;

    bacsub_ctrl dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    // Model the replica. The code applied in the high phase (auto-zero) is judged in
    // the low phase, and REP_Q is unknown while the replica inverter is shorted.
    always @(posedge AZ) #50 REP_Q = 1'bx;
    always @(negedge CLK) #100 REP_Q = ((~CMPB_R) >= 4'(flip_code));

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    task automatic wait_low_phase();
        @(negedge CLK);
        #100;
    endtask

    // Reduce with XOR, because Icarus 13 gives $isunknown of a concatenation as 1
    function automatic bit outputs_known();
        return (^{RD_NEXT, WR_NEXT, AZ, PARK, CAL_DONE, CMPB_R, CODE}) !== 1'bx;
    endfunction

    // Pulse RST_N with the clock running
    task automatic reset_pulse();
        wait_low_phase();
        RST_N = 1'b0;
        #10;
        check(CAL_DONE === 1'b0 && CODE === 4'd0, "reset acts at once");
        check(outputs_known(), "every output known at once in reset");
        repeat (2) @(posedge CLK);
        wait_low_phase();
        RST_N = 1'b1;
        #10;
        check(outputs_known(), "no unknown output at reset release");
        repeat (2) @(posedge CLK);
        #10;
        check(outputs_known(), "no unknown output after reset");
        check(CAL_DONE === 1'b0 && CODE === 4'd0, "reset: CAL_DONE 0 and code 0");
        check(CMPB_R === 4'hf && AZ === 1'b0, "reset: replica bank off and no auto-zero");
        check(PARK === 1'b1, "reset: replica bitline parked");
    endtask

    // Run one search on a replica that flips at code K; return the cycles counted
    // from the first edge that samples CAL high to the edge that raises CAL_DONE
    task automatic search(input int k, input int expected_code, input bit toggle_cal);
        int edges;
        int cycles;
        flip_code = k;
        wait_low_phase();
        CAL = 1'b1;
        @(posedge CLK);
        edges = 0;
        cycles = -1;
        while (edges < MAX_EDGES && cycles < 0) begin
            #(PERIOD / 4);
            if (edges == 0) check(AZ === 1'b1 && CMPB_R === 4'hf, "start cycle applies code 0 in auto-zero");
            else            check(AZ === 1'b1 && (~CMPB_R) === CODE, "auto-zero in the high phase with the code");
            check(PARK === 1'b0, "replica bitline released while searching");
            EN = 1'b1;
            #1;
            check(RD_NEXT === 1'b0 && WR_NEXT === 1'b0, "no access offered while a search runs");
            EN = 1'b0;
            #(PERIOD / 2);
            check(AZ === 1'b0, "replica released in the low phase");
            if (edges == 1) CAL = 1'b0;
            if (toggle_cal && edges == 4) CAL = 1'b1;
            if (toggle_cal && edges == 6) CAL = 1'b0;
            @(posedge CLK);
            edges++;
            #10;
            if (CAL_DONE === 1'b1) cycles = edges;
            else check(CAL_DONE === 1'b0, "CAL_DONE low while searching");
        end
        CAL = 1'b0;
        $display("search K = %0d: code = %0d, cycles = %0d", k, CODE, cycles);
        check(CODE === 4'(expected_code), $sformatf("K = %0d settles at code %0d", k, expected_code));
        check(cycles == ((k + 2 < 16) ? k + 2 : 16), $sformatf("K = %0d takes %0d cycles", k, cycles));
        check(cycles <= 16 && cycles > 0, "search within 16 cycles");
        repeat (3) @(posedge CLK);
        #10;
        check(CAL_DONE === 1'b1 && CODE === 4'(expected_code), "search does not restart");
        check(CMPB_R === 4'hf && AZ === 1'b0, "replica bank off after the search");
        check(PARK === 1'b1, "replica bitline parked after the search");
    endtask

    // Hold CAL high through a search and after it: the replica must park once the
    // search ends, with no auto-zero, and no second search may start
    task automatic held_cal_search(input int k);
        flip_code = k;
        wait_low_phase();
        CAL = 1'b1;
        repeat (k + 6) @(posedge CLK);
        #(PERIOD / 4);
        check(CAL_DONE === 1'b1 && CODE === 4'(k), "held CAL: the search ends at its code");
        check(PARK === 1'b1 && AZ === 1'b0, "held CAL: replica parked and not auto-zeroed");
        wait_low_phase();
        CAL = 1'b0;
    endtask

    // Offer one access in the low phase, as the processor's flops hold it up to the
    // edge that registers it, and check the gated command that the registers see
    task automatic access(input bit write, input bit accepted);
        wait_low_phase();
        EN = 1'b1;
        WE = write;
        #(PERIOD / 4);
        check(RD_NEXT === (accepted && !write), "read offered to the registers when accepted");
        check(WR_NEXT === (accepted && write), "write offered to the registers when accepted");
        @(posedge CLK);
        #10;
        EN = 1'b0;
        WE = 1'b0;
        #10;
        check(RD_NEXT === 1'b0 && WR_NEXT === 1'b0, "nothing offered without EN");
    endtask

    initial begin
        $display("bacsub_ctrl search testbench");

        // Release reset from power-up with the clock running
        reset_pulse();

        // Ignore accesses before calibration
        access(1'b0, 1'b0);
        access(1'b1, 1'b0);

        // Search from reset for each flip code
        search(0, 0, 1'b0);
        search(1, 1, 1'b0);
        search(4, 4, 1'b0);
        search(14, 14, 1'b1);
        search(15, 15, 1'b0);

        // Keep CAL high past the end of a search
        held_cal_search(3);

        // Read and write after calibration
        access(1'b0, 1'b1);
        access(1'b1, 1'b1);
        access(1'b0, 1'b1);

        // Search again after reads and a reset
        search(4, 4, 1'b0);
        access(1'b0, 1'b1);
        access(1'b0, 1'b1);
        reset_pulse();
        access(1'b0, 1'b0);
        search(14, 14, 1'b0);
        access(1'b0, 1'b1);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // Stop a hung run
    initial begin
        #(PERIOD * 400);
        $display("FAIL: time-out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
