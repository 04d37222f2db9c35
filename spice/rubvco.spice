* rubvco macro

.include rubvco_tank.spice
.include rubvco_prescaler.spice
.include ../build/netlist/rubvco_bias.spice
.include ../build/netlist/rubvco_buffer.spice
.include ../build/netlist/rubvco_iqdiv.spice

.subckt rubvco vdd vss ibias vtune en b0 b1 b2 lo_p lo_n clk_div iq_en lo_i_p lo_i_n lo_q_p lo_q_n
Xbias ibias bias_tail bias_n vdd vss rubvco_bias
Xtank tank_p tank_n vtune b0 b1 b2 en bias_tail vdd vss rubvco_tank
Xbuffer tank_p tank_n lo_p lo_n bias_n vdd vss rubvco_buffer
Xprescaler lo_p lo_n clk_div bias_n vdd vss rubvco_prescaler
Xiq lo_p lo_n iq_en lo_i_p lo_i_n lo_q_p lo_q_n bias_n vdd vss rubvco_iqdiv
.ends rubvco
