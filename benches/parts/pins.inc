* STATIC PINS
* Each pin is driven at the VDDD level through 1 kOhm, with the tap code and select given as parameters.
* Test mode is entered at t_test, once the core has settled, as the tester would after power-up.
.param trim=16 enable=0 select=0 t_test=50u
.include trim_pins.inc
VEN en_source 0 dc {vddd*enable} pwl(0 0 {t_test} 0 {t_test + 100n} {vddd*enable})
VS1 sel1_source 0 dc {vddd*bit(select, 1)} pwl(0 0 {t_ramp} {vddd*bit(select, 1)})
VS0 sel0_source 0 dc {vddd*bit(select, 0)} pwl(0 0 {t_ramp} {vddd*bit(select, 0)})
REN en_source test_en 1k
RS1 sel1_source sel1 1k
RS0 sel0_source sel0 1k
