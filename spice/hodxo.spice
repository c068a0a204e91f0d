.subckt hodxo vdd vss xp xn clk

* BIAS
xbias vdd vss vgb iclamp ibset ibsq ibota ibdet hodxo_bias

* AMPLITUDE CONTROL
xamp vdd vss dp dn iclamp ibset ibota ibdet itail hodxo_ampctl

* CORE
xcore vdd vss xp xn dp dn itail vgb ibsq clk hodxo_core

* ESTIMATED WIRE LOADS
* routes of 100 to 200 um at about 0.15 fF/um
cwvg vgb vss 30f
cwic iclamp vss 20f
cwbs ibset vss 20f
cwsq ibsq vss 30f
cwot ibota vss 20f
cwdt ibdet vss 20f
cwit itail vss 30f
cwdp dp vss 30f
cwdn dn vss 30f
.ends
