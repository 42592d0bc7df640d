* SUPPLIES
.param t_ramp=10u
VDDS vdd_source 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
RVDD vdd_source vdd 2
VDDDS vddd_source 0 dc {vddd} pwl(0 0 {t_ramp} {vddd})
RVDDD vddd_source vddd 10

* LOADS
* Rated load on VREF, and the tester's probe on ATEST.
CREF vref 0 20p
RREF vref 0 1.2meg
CTEST atest 0 100p
RTEST atest 0 10meg

* CHIP
xdut vdd 0 vddd vref atest trim4 trim3 trim2 trim1 trim0 test_en sel1 sel0 crivet
