* core_res, extracted by Magic
.subckt core_res VREF X VSS
Cw0 VREF X 1.2e-14
.ends core_res
