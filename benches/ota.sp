hodxo OTA, input offset sweeps with the output held
{{includes}}

.param supply={{supply}}
vdd vdd 0 {supply}

* BIAS
xbias vdd 0 vgb iclamp ibset ibsq ibota ibdet hodxo_bias
xloadclamp iclamp iclamp 0 0 sg13_hv_nmos w=18u l=0.45u ng=2 m=1 as=6.12p ad=3.42p ps=37.36u pd=18.76u
xloadset ibset ibset 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xloadsq ibsq ibsq 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xloaddet ibdet ibdet 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
cwvg vgb 0 30f
cwot ibota 0 20f

* OTA
xota vdd 0 inp inn ibota out hodxo_ota

* INPUTS
vlevel level 0 {{level}}
voffset plus level 0
rinp plus inp {{gate_ohm}}
rinn level inn {{gate_ohm}}

* HELD OUTPUT
vout out 0 {{held}}

.control
save vout#branch
dc voffset {{low}} {{high}} {{sweep_step}}
set wr_singlescale
set wr_vecnames
wrdata {{curve}} i(vout)
alter vout dc={{control}}
dc voffset {{low}} {{high}} {{sweep_step}}
wrdata {{balance}} i(vout)
.endc
.end
