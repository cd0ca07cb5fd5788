* bacsub row data at the start
* needs XROW and the parameters row0_even, row0_odd, row127_even, row127_odd, lump_even
* and lump_odd; the slice's six unselected cells hold the lumped rows' data
.ic
+ v(xrow.xcol0.xs.xc0_q)={row0_even*vdd} v(xrow.xcol0.xs.xc0_qb)={(1-row0_even)*vdd}
+ v(xrow.xcol0.xs.xc7_q)={row127_even*vdd} v(xrow.xcol0.xs.xc7_qb)={(1-row127_even)*vdd}
+ v(xrow.xcol0.xcl.q)={lump_even*vdd} v(xrow.xcol0.xcl.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol1.xc0.q)={row0_odd*vdd} v(xrow.xcol1.xc0.qb)={(1-row0_odd)*vdd}
+ v(xrow.xcol1.xc127.q)={row127_odd*vdd} v(xrow.xcol1.xc127.qb)={(1-row127_odd)*vdd}
+ v(xrow.xcol1.xcl.q)={lump_odd*vdd} v(xrow.xcol1.xcl.qb)={(1-lump_odd)*vdd}
+ v(xrow.xcol2.xc0.q)={row0_even*vdd} v(xrow.xcol2.xc0.qb)={(1-row0_even)*vdd}
+ v(xrow.xcol2.xc127.q)={row127_even*vdd} v(xrow.xcol2.xc127.qb)={(1-row127_even)*vdd}
+ v(xrow.xcol2.xcl.q)={lump_even*vdd} v(xrow.xcol2.xcl.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol3.xc0.q)={row0_odd*vdd} v(xrow.xcol3.xc0.qb)={(1-row0_odd)*vdd}
+ v(xrow.xcol3.xc127.q)={row127_odd*vdd} v(xrow.xcol3.xc127.qb)={(1-row127_odd)*vdd}
+ v(xrow.xcol3.xcl.q)={lump_odd*vdd} v(xrow.xcol3.xcl.qb)={(1-lump_odd)*vdd}
+ v(xrow.xcol4.xc0.q)={row0_even*vdd} v(xrow.xcol4.xc0.qb)={(1-row0_even)*vdd}
+ v(xrow.xcol4.xc127.q)={row127_even*vdd} v(xrow.xcol4.xc127.qb)={(1-row127_even)*vdd}
+ v(xrow.xcol4.xcl.q)={lump_even*vdd} v(xrow.xcol4.xcl.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol5.xc0.q)={row0_odd*vdd} v(xrow.xcol5.xc0.qb)={(1-row0_odd)*vdd}
+ v(xrow.xcol5.xc127.q)={row127_odd*vdd} v(xrow.xcol5.xc127.qb)={(1-row127_odd)*vdd}
+ v(xrow.xcol5.xcl.q)={lump_odd*vdd} v(xrow.xcol5.xcl.qb)={(1-lump_odd)*vdd}
+ v(xrow.xcol6.xc0.q)={row0_even*vdd} v(xrow.xcol6.xc0.qb)={(1-row0_even)*vdd}
+ v(xrow.xcol6.xc127.q)={row127_even*vdd} v(xrow.xcol6.xc127.qb)={(1-row127_even)*vdd}
+ v(xrow.xcol6.xcl.q)={lump_even*vdd} v(xrow.xcol6.xcl.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol7.xc0.q)={row0_odd*vdd} v(xrow.xcol7.xc0.qb)={(1-row0_odd)*vdd}
+ v(xrow.xcol7.xc127.q)={row127_odd*vdd} v(xrow.xcol7.xc127.qb)={(1-row127_odd)*vdd}
+ v(xrow.xcol7.xcl.q)={lump_odd*vdd} v(xrow.xcol7.xcl.qb)={(1-lump_odd)*vdd}
+ v(xrow.xcol8.xc0.q)={row0_even*vdd} v(xrow.xcol8.xc0.qb)={(1-row0_even)*vdd}
+ v(xrow.xcol8.xc127.q)={row127_even*vdd} v(xrow.xcol8.xc127.qb)={(1-row127_even)*vdd}
+ v(xrow.xcol8.xcl.q)={lump_even*vdd} v(xrow.xcol8.xcl.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol9.xc0.q)={row0_odd*vdd} v(xrow.xcol9.xc0.qb)={(1-row0_odd)*vdd}
+ v(xrow.xcol9.xc127.q)={row127_odd*vdd} v(xrow.xcol9.xc127.qb)={(1-row127_odd)*vdd}
+ v(xrow.xcol9.xcl.q)={lump_odd*vdd} v(xrow.xcol9.xcl.qb)={(1-lump_odd)*vdd}
+ v(xrow.xcol10.xc0.q)={row0_even*vdd} v(xrow.xcol10.xc0.qb)={(1-row0_even)*vdd}
+ v(xrow.xcol10.xc127.q)={row127_even*vdd} v(xrow.xcol10.xc127.qb)={(1-row127_even)*vdd}
+ v(xrow.xcol10.xcl.q)={lump_even*vdd} v(xrow.xcol10.xcl.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol11.xc0.q)={row0_odd*vdd} v(xrow.xcol11.xc0.qb)={(1-row0_odd)*vdd}
+ v(xrow.xcol11.xc127.q)={row127_odd*vdd} v(xrow.xcol11.xc127.qb)={(1-row127_odd)*vdd}
+ v(xrow.xcol11.xcl.q)={lump_odd*vdd} v(xrow.xcol11.xcl.qb)={(1-lump_odd)*vdd}
+ v(xrow.xcol12.xc0.q)={row0_even*vdd} v(xrow.xcol12.xc0.qb)={(1-row0_even)*vdd}
+ v(xrow.xcol12.xc127.q)={row127_even*vdd} v(xrow.xcol12.xc127.qb)={(1-row127_even)*vdd}
+ v(xrow.xcol12.xcl.q)={lump_even*vdd} v(xrow.xcol12.xcl.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol13.xc0.q)={row0_odd*vdd} v(xrow.xcol13.xc0.qb)={(1-row0_odd)*vdd}
+ v(xrow.xcol13.xc127.q)={row127_odd*vdd} v(xrow.xcol13.xc127.qb)={(1-row127_odd)*vdd}
+ v(xrow.xcol13.xcl.q)={lump_odd*vdd} v(xrow.xcol13.xcl.qb)={(1-lump_odd)*vdd}
+ v(xrow.xcol14.xc0.q)={row0_even*vdd} v(xrow.xcol14.xc0.qb)={(1-row0_even)*vdd}
+ v(xrow.xcol14.xc127.q)={row127_even*vdd} v(xrow.xcol14.xc127.qb)={(1-row127_even)*vdd}
+ v(xrow.xcol14.xcl.q)={lump_even*vdd} v(xrow.xcol14.xcl.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol15.xc0.q)={row0_odd*vdd} v(xrow.xcol15.xc0.qb)={(1-row0_odd)*vdd}
+ v(xrow.xcol15.xc127.q)={row127_odd*vdd} v(xrow.xcol15.xc127.qb)={(1-row127_odd)*vdd}
+ v(xrow.xcol15.xcl.q)={lump_odd*vdd} v(xrow.xcol15.xcl.qb)={(1-lump_odd)*vdd}
+ v(xrow.xcol0.xs.xc1_q)={lump_even*vdd} v(xrow.xcol0.xs.xc1_qb)={(1-lump_even)*vdd}
+ v(xrow.xcol0.xs.xc2_q)={lump_even*vdd} v(xrow.xcol0.xs.xc2_qb)={(1-lump_even)*vdd}
+ v(xrow.xcol0.xs.xc3_q)={lump_even*vdd} v(xrow.xcol0.xs.xc3_qb)={(1-lump_even)*vdd}
+ v(xrow.xcol0.xs.xc4_q)={lump_even*vdd} v(xrow.xcol0.xs.xc4_qb)={(1-lump_even)*vdd}
+ v(xrow.xcol0.xs.xc5_q)={lump_even*vdd} v(xrow.xcol0.xs.xc5_qb)={(1-lump_even)*vdd}
+ v(xrow.xcol0.xs.xc6_q)={lump_even*vdd} v(xrow.xcol0.xs.xc6_qb)={(1-lump_even)*vdd}
