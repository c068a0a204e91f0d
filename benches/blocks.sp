* BLOCKS
xbias vdd 0 vgb iclamp_bias ibset ibsq ibota ibdet hodxo_bias
vclamp iclamp_bias iclamp 0
xamp vdd 0 dp dn iclamp ibset ibota ibdet itail_amp {{ampctl}}
xcore vdd 0 xp xn dp dn itail vgb ibsq clk hodxo_core
{{tail_feed}}

* WIRE LOADS
cwvg vgb 0 30f
cwic iclamp 0 20f
cwbs ibset 0 20f
cwsq ibsq 0 30f
cwot ibota 0 20f
cwdt ibdet 0 20f
cwit itail 0 30f
cwdp dp 0 30f
cwdn dn 0 30f
