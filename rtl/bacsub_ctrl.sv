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
    logic       top;
    logic [3:0] code;
    logic       running_next;
    logic       done_next;
    logic [3:0] code_next;
    logic       start;
    logic       start_next;
    logic       cal_rise;
    logic       ready;

    // Detect a rising CAL while idle, one cycle ahead: start is a register of its own
    assign start_next = CAL & ~cal_sync & ~running_next;

    // Gate the next access ahead of the custom registers, so that an access is either
    // done whole or dropped: ready is low in the cycle that starts a search. It is a
    // register of its own, so RD_NEXT and WR_NEXT are one gate from a register.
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
    // register only and every decision below reads rep_sample.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) rep_sample <= 1'b0;
        else        rep_sample <= REP_Q;
    end

    // Step the code: up one a cycle, back one at the first flip, stop at 15. top marks
    // code 15 from a register, to keep the compare off the paths into running and done.
    always_comb begin
        running_next = running;
        done_next    = done;
        code_next    = code;
        if (start) begin
            running_next = 1'b1;
            done_next    = 1'b0;
            code_next    = 4'd1;
        end else if (running) begin
            if (rep_sample) begin
                running_next = 1'b0;
                done_next    = 1'b1;
                code_next    = code - 4'd1;
            end else if (top) begin
                running_next = 1'b0;
                done_next    = 1'b1;
            end else begin
                code_next = code + 4'd1;
            end
        end
    end

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            running <= 1'b0;
            done    <= 1'b0;
            code    <= 4'd0;
            top     <= 1'b0;
            start   <= 1'b0;
            ready   <= 1'b0;
        end else begin
            running <= running_next;
            done    <= done_next;
            code    <= code_next;
            top     <= running & ~rep_sample & (code == 4'd14);
            start   <= start_next;
            ready   <= done_next & ~start_next;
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
