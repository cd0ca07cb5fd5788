// bacsub model: the access bench's read case

`timescale 1ns / 1ps

module read_case_tb;

    localparam real PERIOD = 1000.0;

    `include "model_harness.svh"
    int          errors = 0;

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

    // Time Q0 from the edge that registers a read
    task automatic read_at(input int edge_number, input logic bit_value);
        realtime edge_at, q_at;
        edge_at = (edge_number + 0.5) * PERIOD;
        #(edge_at - $realtime);
        fork
            begin
                wait (q[0] === bit_value);
                q_at = $realtime;
            end
            begin
                #(PERIOD);
                q_at = -1;
            end
        join_any
        disable fork;
        if (q_at < 0) begin
            $display("read edge %0d: Q0 never reached %b", edge_number, bit_value);
            errors++;
        end else
            $display("read edge %0d bit %b access_ns %0.3f", edge_number, bit_value, q_at - edge_at);
    endtask

    // Row 0 holds ones, row 127 zeros, every other row ones
    initial begin
        dut.preload(0, '1);
        dut.preload(127, '0);
        for (int r = 1; r < 127; r++) dut.preload(r, '1);

        // Reset, calibrate from edge 0, then read row 0 at edge 10 and row 127 at edge 11
        #10 rst_n = 1'b0;
        #40 rst_n = 1'b1;
        #50 cal = 1'b1;
        #(PERIOD - 100) cal = 1'b0;
        #(8.5 * PERIOD + 50) en = 1'b1;
        fork
            read_at(10, 1'b1);
            read_at(11, 1'b0);
            begin
                #(PERIOD) a = '1;
                #(PERIOD) en = 1'b0;
            end
            begin
                #(PERIOD / 2) if (cal_done !== 1'b1) begin
                    $display("CAL_DONE low at the first read");
                    errors++;
                end
            end
        join
        $display("code %0d", code);
        $display("errors %0d", errors);
        $finish;
    end

    // D moves at every edge from edge 8, as in the access bench
    always @(posedge clk) if ($realtime > 7.9 * PERIOD) d <= #50 ~d;

endmodule
