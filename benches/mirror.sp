hodxo tail mirror, core supply current against the master current
{{includes}}

.param supply={{supply}}
vdd vdd 0 {supply}
vcore vddcore 0 {supply}

* BIAS
xbias vdd 0 vgb iclamp ibset ibsq ibota ibdet hodxo_bias
xloadclamp iclamp iclamp 0 0 sg13_hv_nmos w=18u l=0.45u ng=2 m=1 as=6.12p ad=3.42p ps=37.36u pd=18.76u
xloadset ibset ibset 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xloadota ibota ibota 0 0 sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xloaddet ibdet ibdet 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* CORE
* The master current comes from the bias supply, so that the core supply carries
* the sinks and the squarer only.
xcore vddcore 0 xp xn dp dn itail vgb ibsq clk hodxo_core
itail vdd itail {{tail}}
cwvg vgb 0 30f
cwsq ibsq 0 30f
cwit itail 0 30f
cwdp dp 0 30f
cwdn dn 0 30f
{{pins}}
{{pll}}
.control
save vcore#branch
dc itail {{low}} {{high}} {{step}}
set wr_singlescale
set wr_vecnames
wrdata {{data}} i(vcore)
.endc
.end
