{{head}}
* MACRO
xdut vdd 0 xp xn clk hodxo

{{resonator_pins}}
{{pll_load}}
* REGULATED POINT
* The detector hold node starts at its regulated level too. Charging it from zero
* would pull the slow OTA output away before the swing is sensed.
.ic v({{control_node}})={{control}} v({{detected_node}})={{detected}}

.control
save vdd#branch {{tail_gate}}
tran {{step}} {{stop}} {{record_from}}
set wr_singlescale
set wr_vecnames
wrdata {{data}} i(vdd) v({{tail_gate}})
.endc
.end
