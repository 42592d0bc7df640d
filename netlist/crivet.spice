.subckt crivet VDD VSS VDDD VREF ATEST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TEST_EN SEL1 SEL0

* SUPPLY MONITOR
xmon VDDD HOLD HOLD_N VDD VSS vddd_monitor

* LEVEL SHIFTERS
* Bit 4 is taken from OUT_N, so the tap code is the pin word plus 16 modulo 32. Pins at 00000 and a hold both
* give tap 16.
xls4 TRIM4 S4_N S4 HOLD VDD VDDD VSS level_shifter
xls3 TRIM3 S3 S3_N HOLD VDD VDDD VSS level_shifter
xls2 TRIM2 S2 S2_N HOLD VDD VDDD VSS level_shifter
xls1 TRIM1 S1 S1_N HOLD VDD VDDD VSS level_shifter
xls0 TRIM0 S0 S0_N HOLD VDD VDDD VSS level_shifter
xlsen TEST_EN EN EN_N HOLD VDD VDDD VSS level_shifter
xlss1 SEL1 SEL1_H SEL1_HN HOLD VDD VDDD VSS level_shifter
xlss0 SEL0 SEL0_H SEL0_HN HOLD VDD VDDD VSS level_shifter

* CORE AND TEST PATH
xcore VREF A B C S4 S4_N S3 S3_N S2 S2_N S1 S1_N S0 S0_N PBIAS VDD VSS crivet_core
xtest A B C VREF ATEST EN SEL1_H SEL0_H PBIAS VDD VSS test_path
.ends crivet
