* Steady analog supply

vdda vdda 0 {vdd}
