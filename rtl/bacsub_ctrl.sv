// bacsub control and calibration search

// Search timing. Edge 0 is the first rising CLK edge that samples CAL high (the CAL
// edge); cal_sync goes high there and the start cycle (cycle 0) follows. Cycle n runs
// from edge n to edge n+1. The replica is auto-zeroed in the high phase of every
// search cycle and evaluates in the low phase, so rep_sample at edge n+1 holds the
// replica's answer for the code applied in cycle n.
//   cycle 0       code 0 applied (CMPB_R gates with running, still 0)
//   edge 1        running, code = 1, rep_sample = REP(0)
//   edge m >= 2   code = m - 1 before the edge, rep_sample = REP(m - 2)
//                 rep_sample 1: code = m - 2, stop
//                 code 15:      stop, code stays 15
//                 otherwise:    code = m
// A replica that first flips at code K stops the search at edge K + 2 with code K,
// and CAL_DONE rises there, so cycles = K + 2 (16 at K = 14). No flip up to code 14
// stops at edge 16 with code 15; REP(15) is never asked.
// Example, K = 3 (values just after each edge):
//   edge        0  1  2  3  4  5
//   applied     0  1  2  3  4  -
//   rep_sample  -  0  0  0  1  1
//   CODE        c  1  2  3  4  3   (c: the previous search's code)
//   CAL_DONE    d  0  0  0  0  1   (d: 1 after an earlier search, 0 after reset)
module bacsub_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic        WE,
    input  logic        CAL,
    input  logic        REP_Q,
    input  logic [6:0]  A,
    input  logic [15:0] D,
    output logic [6:0]  AQ,
    output logic [15:0] DQ,
    output logic        RE,
    output logic        WE_PH,
    output logic        MRG_ENB,
    output logic        AZ,
    output logic        CAL_DONE,
    output logic [3:0]  CMPB,
    output logic [3:0]  CMPB_R,
    output logic [3:0]  CODE
);

    logic       cal_sync;
    logic       cal_last;
    logic       rep_sample;
    logic       running;
    logic       done;
    logic       write_cycle;
    logic [3:0] code;
    logic [15:0] data_q;
    logic       start;
    logic       ready;

    // Detect a rising CAL while idle
    assign start = cal_sync & ~cal_last & ~running;

    // Block accesses once a search has started
    assign ready = done & ~start;

    // Register the access
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            AQ          <= '0;
            data_q      <= '0;
            RE          <= 1'b0;
            write_cycle <= 1'b0;
        end else begin
            AQ          <= A;
            data_q      <= D;
            RE          <= EN & ~WE & ready;
            write_cycle <= EN & WE & ready;
        end
    end

    // Pass the write data only while CLK is low, where the write phase is. At the rising
    // edge the old write wordline is still closing through the predecoder and row
    // driver, and new data on the bitlines then would overwrite the old word.
    always_latch begin
        if (!RST_N) begin
            DQ          <= '0;
        end else if (!CLK) begin
            DQ          <= data_q;
        end
    end

    // Synchronise CAL
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            cal_sync <= 1'b0;
            cal_last <= 1'b0;
        end else begin
            cal_sync <= CAL;
            cal_last <= cal_sync;
        end
    end

    // Sample the replica. REP_Q can sit mid-rail at the edge, so it enters this one
    // flop only and every decision below reads rep_sample.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) rep_sample <= 1'b0;
        else        rep_sample <= REP_Q;
    end

    // Step the code
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            running <= 1'b0;
            done    <= 1'b0;
            code    <= 4'd0;
        end else if (start) begin
            running <= 1'b1;
            done    <= 1'b0;
            code    <= 4'd1;
        end else if (running) begin
            if (rep_sample) begin
                running <= 1'b0;
                done    <= 1'b1;
                code    <= code - 4'd1;
            end else if (code == 4'd15) begin
                running <= 1'b0;
                done    <= 1'b1;
            end else begin
                code <= code + 4'd1;
            end
        end
    end

    // Drive the phases and banks. AZ also follows CAL itself, because start comes a
    // clock-to-output delay after edge 0 (about 430 ns of the 500 ns high phase at
    // ss_cold) and would leave code 0 almost no auto-zero. CAL only gates the switch
    // here; the search state sees it through cal_sync alone. AZ can dip at edge 1
    // (start hands over to running) and pulse at the stop edge, each for about one
    // clock-to-output delay in the high phase, where it only re-shorts the replica
    // inverter.
    assign WE_PH    = write_cycle & ~CLK;
    assign AZ       = (start | running | CAL) & CLK;
    assign CMPB_R   = ~(code & {4{running}});
    assign CMPB     = ~(code & {4{RE}});
    assign MRG_ENB  = ~RE;
    assign CAL_DONE = done;
    assign CODE     = code;

endmodule
