* rubvco band bits from fixed logic levels

* band code through a logic output impedance
Vb0 b0_src 0 {vdd*(code - 2*floor(code/2))}
Vb1 b1_src 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vb2 b2_src 0 {vdd*floor(code/4)}
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k
