* rubvco tank
*
* The pair drives the primary, and the bank and varactors sit on the
* secondary. The secondary centre tap takes vtune straight to the varactor
* gates, with no bias resistor or coupling capacitor in the resonator. The
* core and the bank are drawn, and their extracted netlists carry the wiring
* of the tank nets up to the coil ports.

.include ../build/netlist/rubvco_core.spice
.include ../build/netlist/rubvco_bank.spice
.include rubvco_coil.spice

.subckt rubvco_tank tank_p tank_n vtune b0 b1 b2 en bias_tail vdd vss
Xcore tank_p tank_n bias_tail en b2 b1 vdd vss rubvco_core
Xcoil tank_p vdd tank_n sec_p vtune sec_n vss rubvco_coil
Xbank sec_p sec_n b0 b1 b2 vdd vss rubvco_bank
.ends rubvco_tank
