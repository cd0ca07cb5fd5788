// bacsub reset test on the model

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 1000.0;
    localparam int  LINES = 34;

    logic        clk = 1'b0, rst_n = 1'b1, en = 1'b0, we = 1'b0, cal = 1'b0;
    logic [6:0]  a = 'x;
    logic [15:0] d = 'x;
    wire  [15:0] q;
    wire         cal_done;
    wire  [3:0]  code;

    logic [LINES-1:0] ever_unknown = '0;
    int samples = 0;

    bacsub_model dut (
        .CLK(clk), .RST_N(rst_n), .EN(en), .WE(we), .A(a), .D(d), .CAL(cal),
        .Q(q), .CAL_DONE(cal_done), .CODE(code)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Macro outputs, then the search logic's own
    function automatic logic [LINES-1:0] outputs();
        return {q, cal_done, code,
                dut.search.RD_NEXT, dut.search.WR_NEXT, dut.search.AZ, dut.search.PARK,
                dut.search.CMPB_R, dut.search.CODE, dut.search.CAL_DONE};
    endfunction

    // Mark every output bit that is X or Z now
    task automatic sample(input string what);
        logic [LINES-1:0] now;
        int count;
        now = outputs();
        count = 0;
        for (int n = 0; n < LINES; n++)
            if (now[n] !== 1'b0 && now[n] !== 1'b1) begin
                ever_unknown[n] = 1'b1;
                count++;
            end
        samples++;
        if (count) $display("unknown at %0.3f us (%s): %0d bits, outputs %b",
                            $realtime / 1000.0, what, count, now);
    endtask

    // Sample at both phases of a few cycles
    task automatic sample_cycles(input int cycles, input string what);
        repeat (cycles) begin
            @(posedge clk);
            #50 sample(what);
            @(negedge clk);
            #50 sample(what);
        end
    endtask

    // Hold RST_N low for two edges from a low phase, then release it in a low phase
    task automatic reset_pulse(input string what);
        @(negedge clk);
        #250 rst_n = 1'b0;
        #1 sample({what, ", at assertion"});
        sample_cycles(2, {what, ", in reset"});
        @(negedge clk);
        #250 rst_n = 1'b1;
        #1 sample({what, ", at release"});
        sample_cycles(4, {what, ", after release"});
    endtask

    int bits;

    initial begin
        // Power up with unknown registers and unknown address and data
        repeat (2) @(posedge clk);
        reset_pulse("power-up");

        // Search, read, then reset in the middle of a second search
        a = 7'd5;
        d = 16'h0;
        @(negedge clk);
        cal = 1'b1;
        repeat (2) @(posedge clk);
        #50 cal = 1'b0;
        wait (cal_done === 1'b1);
        @(posedge clk);
        #50 en = 1'b1;
        @(posedge clk);
        #50 en = 1'b0;
        sample_cycles(2, "after a read");
        cal = 1'b1;
        repeat (2) @(posedge clk);
        #50 cal = 1'b0;
        repeat (2) @(posedge clk);
        reset_pulse("mid-search");

        // Reset in a write cycle
        @(posedge clk);
        #50 cal = 1'b1;
        repeat (2) @(posedge clk);
        #50 cal = 1'b0;
        wait (cal_done === 1'b1);
        @(posedge clk);
        #50 begin
            en = 1'b1;
            we = 1'b1;
        end
        @(posedge clk);
        #50 begin
            en = 1'b0;
            we = 1'b0;
        end
        reset_pulse("write cycle");

        bits = 0;
        for (int n = 0; n < LINES; n++) bits += ever_unknown[n];
        $display("unknown bits %0d over %0d samples", bits, samples);
        $finish;
    end

    // Stop a hung run
    initial begin
        #(PERIOD * 200);
        $display("time-out");
        $finish;
    end

endmodule
