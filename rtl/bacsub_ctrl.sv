// bacsub calibration search

module bacsub_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       WE,
    input  logic       CAL,
    input  logic       REP_Q,
    output logic       RD_NEXT,
    output logic       WR_NEXT,
    output logic       AZ,
    output logic       PARK,
    output logic       CAL_DONE,
    output logic [3:0] CMPB_R,
    output logic [3:0] CODE
);

    logic       cal_sync;
    logic       cal_last;
    logic       rep_sample;
    logic       running;
    logic       done;
    logic [3:0] code;
    logic       start;
    logic       cal_rise;
    logic       ready;

    // Detect a rising CAL while idle
    assign start = cal_sync & ~cal_last & ~running;

    // Gate the next access ahead of the custom registers, so that an access is either
    // done whole or dropped: ready falls in the cycle that starts a search
    assign ready   = done & ~start;
    assign RD_NEXT = EN & ~WE & ready;
    assign WR_NEXT = EN & WE & ready;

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

    // Step the code: up one a cycle, back one at the first flip, stop at 15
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

    // Drive the replica. AZ also follows a new CAL itself, because start comes one
    // clock-to-output delay after the CAL edge (about 430 ns of the 500 ns high phase
    // at ss_cold) and would leave code 0 almost no auto-zero. The CAL term ends once
    // the synchronizer has passed it on, so a CAL held high after the search leaves
    // the replica parked.
    assign cal_rise = CAL & ~cal_last;
    assign AZ       = (start | running | cal_rise) & CLK;
    // Park the replica bitline at VSS while no search can be stepping
    assign PARK     = ~(start | running | cal_rise);
    assign CMPB_R   = ~(code & {4{running}});
    assign CAL_DONE = done;
    assign CODE     = code;

endmodule
