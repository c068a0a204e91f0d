.subckt hodxo_core vdd vss xp xn dp dn itail vgb ibsq clk

* OSCILLATOR
xosc vdd vss xp xn dp dn itail vgb hodxo_osc

* SQUARER
xsq vdd vss dp dn ibsq clk hodxo_squarer

* ESTIMATED WIRE LOADS
* routes of 100 to 200 um at about 0.15 fF/um
cwxp xp vss 40f
cwxn xn vss 40f
cwdp dp vss 25f
cwdn dn vss 25f
cwit itail vss 15f
cwvg vgb vss 15f
cwsq ibsq vss 10f
cwck clk vss 10f
.ends
