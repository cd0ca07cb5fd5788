// bacsub model harness: the macro's pins and the model on them

    logic        clk = 1'b0, rst_n = 1'b1, en = 1'b0, we = 1'b0, cal = 1'b0;
    logic [6:0]  a = '0;
    logic [15:0] d = '0;
    wire  [15:0] q;
    wire         cal_done;
    wire  [3:0]  code;

    bacsub_model dut (
        .CLK(clk), .RST_N(rst_n), .EN(en), .WE(we), .A(a), .D(d), .CAL(cal),
        .Q(q), .CAL_DONE(cal_done), .CODE(code)
    );
