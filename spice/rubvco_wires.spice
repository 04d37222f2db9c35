* rubvco estimated wire loads
*
* Routing capacitance of the tank nets before layout, from the core floor
* plan: about 150 um of wide metal 4 to each coil port and a bus of the
* same length along the bank. A drawn and extracted core replaces this
* instance with its own parasitics.

.subckt rubvco_wires_tank tank_p tank_n sec_p sec_n vss
Cwire_tank_p tank_p vss 30f
Cwire_tank_n tank_n vss 30f
Cwire_sec_p sec_p vss 40f
Cwire_sec_n sec_n vss 40f
.ends rubvco_wires_tank
