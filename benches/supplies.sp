hodxo supply current by block at the regulated point
{{includes}}

.param supply={{supply}}
vbias vddbias 0 {supply}
vampctl vddampctl 0 {supply}
vcore vddcore 0 {supply}

* BLOCKS
* wired as in the macro, each on its own supply source
xbias vddbias 0 vgb iclamp ibset ibsq ibota ibdet hodxo_bias
xamp vddampctl 0 dp dn iclamp ibset ibota ibdet itail hodxo_ampctl
xcore vddcore 0 xp xn dp dn itail vgb ibsq clk hodxo_core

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
{{pins}}
{{pll}}
* REGULATED POINT
.ic v({{control_node}})={{control}} v({{detected_node}})={{detected}}

.control
save vbias#branch vampctl#branch vcore#branch dp dn
tran {{time_step}} {{stop}} {{record_from}}
set wr_singlescale
set wr_vecnames
wrdata {{data}} i(vbias) i(vampctl) i(vcore) v(dp) v(dn)
.endc
.end
