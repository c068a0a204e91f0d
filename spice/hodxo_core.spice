.subckt hodxo_core vdd vss xp xn dp dn itail vgb ibsq clk

* OSCILLATOR
xosc vdd vss xp xn dp dn itail vgb hodxo_osc

* SQUARER
xsq vdd vss dp dn ibsq clk hodxo_squarer

.ends
