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
    logic       armed;
    logic       done;
    logic       top;
    logic [3:0] code;
    logic [3:0] prev;
    logic       running_next;
    logic       done_next;
    logic [3:0] code_next;
    logic [3:0] prev_next;
    logic       top_next;
    logic       step;
    logic [3:0] step_code;
    logic       start;
    logic       start_next;
    logic       cal_rise;
    logic       ready;

    // Detect a rising CAL while idle, one cycle ahead: start is a register of its own.
    // A CAL is taken unless a running search goes on past this edge. start sets
    // cal_sync at its own edge, so start is never high with a CAL still to be taken.
    assign start_next = CAL & ~cal_sync & ~(running & ~rep_sample & ~top);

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

    // Step the code: up one a cycle, back one at the first flip, stop at 15.
    // - prev holds the code before the last step, so the back-off is a choice of
    //   register and not a subtraction, and prev equals the code whenever no search runs.
    // - top marks code 15 from a register, to keep the compare off the paths into
    //   running and done. It stays set after a stop at 15, until a flip or the next start.
    // - step (up one, held at 15 by top) goes on after a stop at 15, and the hold is the
    //   choice of prev otherwise. So the choice made at a stop is the same one in the
    //   cycle after it, whenever running falls, and the code's logic does not pulse.
    // - armed is start or running, as a register of its own: it is already high when
    //   the first step comes, so running's rise is not on the code's paths.
    assign step      = ~rep_sample & (armed | top);
    assign step_code = {code[3] | (&code[2:0]), (code[2:0] + 3'd1) | {3{top}}};

    always_comb begin
        running_next = running;
        done_next    = done;
        top_next     = top;
        code_next    = step ? step_code : prev;
        prev_next    = step ? code : prev;
        if (start) begin
            running_next = 1'b1;
            done_next    = 1'b0;
            top_next     = 1'b0;
            code_next    = 4'd1;
            prev_next    = 4'd0;
        end else if (running) begin
            if (rep_sample) begin
                running_next = 1'b0;
                done_next    = 1'b1;
                top_next     = 1'b0;
            end else if (top) begin
                running_next = 1'b0;
                done_next    = 1'b1;
            end else begin
                top_next = (code == 4'd14);
            end
        end
    end

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            running <= 1'b0;
            armed   <= 1'b0;
            done    <= 1'b0;
            code    <= 4'd0;
            prev    <= 4'd0;
            top     <= 1'b0;
            start   <= 1'b0;
            ready   <= 1'b0;
        end else begin
            running <= running_next;
            armed   <= start_next | running_next;
            done    <= done_next;
            code    <= code_next;
            prev    <= prev_next;
            top     <= top_next;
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
