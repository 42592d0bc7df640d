* OPERATING POINT HINTS
* The loop can rest at zero and the shifters are latches, so these steer an operating point to the working state.
.nodeset v(vref)=1.2 v(xdut.xcore.g)=2.1 v(xdut.xcore.x)=1.03 v(xdut.b)=0.61 v(xdut.xcore.tap)=0.61
+ v(xdut.c)=0.52 v(xdut.xcore.z)=0.63 v(xdut.xcore.run)={vdd} v(xdut.xcore.run_n)=0
+ v(xdut.xcore.i4_n)=0 v(xdut.xcore.xstart.good)={vdd} v(xdut.xcore.xstart.e)=0.6
+ v(xdut.xcore.xstart.vcas)=2 v(xdut.xcore.nbias)=0.88 v(xdut.pbias)={vdd-1.03}
+ v(xdut.hold)=0 v(xdut.hold_n)={vdd}
+ v(xdut.s4)={vdd*bit(trim,4)} v(xdut.s3)={vdd*bit(trim,3)} v(xdut.s2)={vdd*bit(trim,2)}
+ v(xdut.s1)={vdd*bit(trim,1)} v(xdut.s0)={vdd*bit(trim,0)}
+ v(xdut.s4_n)={vdd*(1-bit(trim,4))} v(xdut.s3_n)={vdd*(1-bit(trim,3))} v(xdut.s2_n)={vdd*(1-bit(trim,2))}
+ v(xdut.s1_n)={vdd*(1-bit(trim,1))} v(xdut.s0_n)={vdd*(1-bit(trim,0))}
+ v(xdut.en)={vdd*enable} v(xdut.en_n)={vdd*(1-enable)}
+ v(xdut.sel1_h)={vdd*bit(select,1)} v(xdut.sel1_hn)={vdd*(1-bit(select,1))}
+ v(xdut.sel0_h)={vdd*bit(select,0)} v(xdut.sel0_hn)={vdd*(1-bit(select,0))}
+ v(xdut.xls4.x)={vdd*bit(trim,4)} v(xdut.xls4.y)={vdd*(1-bit(trim,4))}
+ v(xdut.xls3.x)={vdd*(1-bit(trim,3))} v(xdut.xls3.y)={vdd*bit(trim,3)}
+ v(xdut.xls2.x)={vdd*(1-bit(trim,2))} v(xdut.xls2.y)={vdd*bit(trim,2)}
+ v(xdut.xls1.x)={vdd*(1-bit(trim,1))} v(xdut.xls1.y)={vdd*bit(trim,1)}
+ v(xdut.xls0.x)={vdd*(1-bit(trim,0))} v(xdut.xls0.y)={vdd*bit(trim,0)}
+ v(xdut.xlsen.x)={vdd*(1-enable)} v(xdut.xlsen.y)={vdd*enable}
+ v(xdut.xlss1.x)={vdd*(1-bit(select,1))} v(xdut.xlss1.y)={vdd*bit(select,1)}
+ v(xdut.xlss0.x)={vdd*(1-bit(select,0))} v(xdut.xlss0.y)={vdd*bit(select,0)}
