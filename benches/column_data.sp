* bacsub column data at the start
* needs XCOL0 (bacsub_column_critical) and the parameters bit0, bit127 and bit_other; the
* slice's six unselected cells hold the lumped rows' data
.ic v(xcol0.xs.xc0_q)={bit0*vdd} v(xcol0.xs.xc0_qb)={(1-bit0)*vdd}
+ v(xcol0.xs.xc7_q)={bit127*vdd} v(xcol0.xs.xc7_qb)={(1-bit127)*vdd}
+ v(xcol0.xcl.q)={bit_other*vdd} v(xcol0.xcl.qb)={(1-bit_other)*vdd}
+ v(xcol0.xs.xc1_q)={bit_other*vdd} v(xcol0.xs.xc1_qb)={(1-bit_other)*vdd}
+ v(xcol0.xs.xc2_q)={bit_other*vdd} v(xcol0.xs.xc2_qb)={(1-bit_other)*vdd}
+ v(xcol0.xs.xc3_q)={bit_other*vdd} v(xcol0.xs.xc3_qb)={(1-bit_other)*vdd}
+ v(xcol0.xs.xc4_q)={bit_other*vdd} v(xcol0.xs.xc4_qb)={(1-bit_other)*vdd}
+ v(xcol0.xs.xc5_q)={bit_other*vdd} v(xcol0.xs.xc5_qb)={(1-bit_other)*vdd}
+ v(xcol0.xs.xc6_q)={bit_other*vdd} v(xcol0.xs.xc6_qb)={(1-bit_other)*vdd}
