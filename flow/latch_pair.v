// bacsub_ctrl register map: two kit latches a register

// At ss, 0 C, 0.45 V the master of sg13g2_dfrbpq_1 pulls its node down for a rising D
// through its transmission gate and the input NAND's two-NMOS stack, three 0.42/0.13 um
// NMOS in series, and in some mismatch draws that takes longer than the 500 ns low
// phase. The latches write through a clocked inverter
// of two 0.64 um NMOS or two 1.0 um PMOS, several times faster, so every register of
// the search is a master latch open while CLK is low and a slave open while it is high.
module $_DFF_PN0_(input D, input C, input R, output Q);
    wire master;

    sg13g2_dllrq_1 master_latch (.D(D), .GATE_N(C), .RESET_B(R), .Q(master));
    sg13g2_dlhrq_1 slave_latch (.D(master), .GATE(C), .RESET_B(R), .Q(Q));
endmodule
