* STATIC PINS
* Each pin is driven at the VDDD level through 1 kOhm, with the code and select given as parameters.
* Test mode is entered at t_test, once the core has settled, as the tester would after power-up.
.param trim=16 enable=0 select=0 t_test=50u
.func bit(word, k) {floor(word/2**k) - 2*floor(word/2**(k+1))}
VT4 trim4_source 0 dc {vddd*bit(trim, 4)} pwl(0 0 {t_ramp} {vddd*bit(trim, 4)})
VT3 trim3_source 0 dc {vddd*bit(trim, 3)} pwl(0 0 {t_ramp} {vddd*bit(trim, 3)})
VT2 trim2_source 0 dc {vddd*bit(trim, 2)} pwl(0 0 {t_ramp} {vddd*bit(trim, 2)})
VT1 trim1_source 0 dc {vddd*bit(trim, 1)} pwl(0 0 {t_ramp} {vddd*bit(trim, 1)})
VT0 trim0_source 0 dc {vddd*bit(trim, 0)} pwl(0 0 {t_ramp} {vddd*bit(trim, 0)})
VEN en_source 0 dc {vddd*enable} pwl(0 0 {t_test} 0 {t_test + 100n} {vddd*enable})
VS1 sel1_source 0 dc {vddd*bit(select, 1)} pwl(0 0 {t_ramp} {vddd*bit(select, 1)})
VS0 sel0_source 0 dc {vddd*bit(select, 0)} pwl(0 0 {t_ramp} {vddd*bit(select, 0)})
RT4 trim4_source trim4 1k
RT3 trim3_source trim3 1k
RT2 trim2_source trim2 1k
RT1 trim1_source trim1 1k
RT0 trim0_source trim0 1k
REN en_source test_en 1k
RS1 sel1_source sel1 1k
RS0 sel0_source sel0 1k
