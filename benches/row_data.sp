* bacsub row data at the start
* needs XROW and the parameters row0_even, row0_odd, row127_even, row127_odd, lump_even
* and lump_odd; the slice's six unselected cells hold the lumped rows' data
.ic
+ v(xrow.xcol0.xs.xc0.q)={row0_even*vdd} v(xrow.xcol0.xs.xc0.qb)={(1-row0_even)*vdd}
+ v(xrow.xcol0.xs.xc7.q)={row127_even*vdd} v(xrow.xcol0.xs.xc7.qb)={(1-row127_even)*vdd}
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
+ v(xrow.xcol0.xs.xc1.q)={lump_even*vdd} v(xrow.xcol0.xs.xc1.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol0.xs.xc2.q)={lump_even*vdd} v(xrow.xcol0.xs.xc2.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol0.xs.xc3.q)={lump_even*vdd} v(xrow.xcol0.xs.xc3.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol0.xs.xc4.q)={lump_even*vdd} v(xrow.xcol0.xs.xc4.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol0.xs.xc5.q)={lump_even*vdd} v(xrow.xcol0.xs.xc5.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol0.xs.xc6.q)={lump_even*vdd} v(xrow.xcol0.xs.xc6.qb)={(1-lump_even)*vdd}
