* bacsub bench fixture

* source impedance: an ideal edge straight into a kit cell, or a kit buffer between
* them, stopped transients with "timestep too small" on the buffer's nodes, so every
* source drives its input through r and 10 fF
.subckt source OUT SRC VSS r=10k
R SRC OUT {r}
C OUT VSS 10f
.ends

* processor output: a kit flop, reset with the macro, launches the input at the rising
* CLK edge
.subckt launch OUT SRC CLK RST_N VDD VSS
XS IN SRC VSS source
XF OUT OUT_N CLK IN RST_N VDD VSS sg13g2_dfrbp_1
.ends

* full-row inputs: CLK, and RST_N and CAL, which the macro synchronizes, straight from
* their sources; one launch flop drives every A bit, one the even and one the odd data
* bits, so a source set at k us is launched at edge k (k + 0.5 us) and registered by the
* macro at edge k + 1
.subckt row_inputs CLK_SRC RST_SRC CAL_SRC EN_SRC WE_SRC A_SRC D_EVEN_SRC D_ODD_SRC
+ CLK RST_N CAL EN WE A D_EVEN D_ODD VDD VSS
XSCLK CLK CLK_SRC VSS source r=1k
XSRST RST_N RST_SRC VSS source
XSCAL CAL CAL_SRC VSS source
XEN EN EN_SRC CLK RST_N VDD VSS launch
XWE WE WE_SRC CLK RST_N VDD VSS launch
XA A A_SRC CLK RST_N VDD VSS launch
XDE D_EVEN D_EVEN_SRC CLK RST_N VDD VSS launch
XDO D_ODD D_ODD_SRC CLK RST_N VDD VSS launch
.ends

* capture: each Q into a kit flop clocked at the next rising edge
.subckt row_capture CLK Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ CAP0 CAP1 CAP2 CAP3 CAP4 CAP5 CAP6 CAP7 CAP8 CAP9 CAP10 CAP11 CAP12 CAP13 CAP14 CAP15
+ VDD VSS
XF0 CAP0 CAPN0 CLK Q0 VDD VDD VSS sg13g2_dfrbp_1
XF1 CAP1 CAPN1 CLK Q1 VDD VDD VSS sg13g2_dfrbp_1
XF2 CAP2 CAPN2 CLK Q2 VDD VDD VSS sg13g2_dfrbp_1
XF3 CAP3 CAPN3 CLK Q3 VDD VDD VSS sg13g2_dfrbp_1
XF4 CAP4 CAPN4 CLK Q4 VDD VDD VSS sg13g2_dfrbp_1
XF5 CAP5 CAPN5 CLK Q5 VDD VDD VSS sg13g2_dfrbp_1
XF6 CAP6 CAPN6 CLK Q6 VDD VDD VSS sg13g2_dfrbp_1
XF7 CAP7 CAPN7 CLK Q7 VDD VDD VSS sg13g2_dfrbp_1
XF8 CAP8 CAPN8 CLK Q8 VDD VDD VSS sg13g2_dfrbp_1
XF9 CAP9 CAPN9 CLK Q9 VDD VDD VSS sg13g2_dfrbp_1
XF10 CAP10 CAPN10 CLK Q10 VDD VDD VSS sg13g2_dfrbp_1
XF11 CAP11 CAPN11 CLK Q11 VDD VDD VSS sg13g2_dfrbp_1
XF12 CAP12 CAPN12 CLK Q12 VDD VDD VSS sg13g2_dfrbp_1
XF13 CAP13 CAPN13 CLK Q13 VDD VDD VSS sg13g2_dfrbp_1
XF14 CAP14 CAPN14 CLK Q14 VDD VDD VSS sg13g2_dfrbp_1
XF15 CAP15 CAPN15 CLK Q15 VDD VDD VSS sg13g2_dfrbp_1
.ends
