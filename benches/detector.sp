hodxo peak detector, drain amplitude step
{{includes}}

.param supply={{supply}}
vdd vdd 0 {supply}

* BIAS
xbias vdd 0 vgb iclamp ibset ibsq ibota ibdet hodxo_bias
xloadclamp iclamp iclamp 0 0 sg13_hv_nmos w=18u l=0.45u ng=2 m=1 as=6.12p ad=3.42p ps=37.36u pd=18.76u
xloadsq ibsq ibsq 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xloadota ibota ibota 0 0 sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
cwvg vgb 0 30f
cwbs ibset 0 20f
cwdt ibdet 0 20f

* DETECTOR
xdet vdd 0 dp dn ibdet ibset vpk hodxo_peakdet
cwdp dp 0 30f
cwdn dn 0 30f

* DRAINS
* Each drain gets half the differential amplitude in antiphase, through about the
* load resistance of the core. The second source adds 10% from a whole period on.
vdpmain dpsine 0 sin({{drain_dc}} {{half}} {{frequency}})
vdpstep dpsource dpsine sin(0 {{half_step}} {{frequency}} {{step_time}})
rdp dpsource dp {{source_ohm}}
vdnmain dnsine 0 sin({{drain_dc}} -{{half}} {{frequency}})
vdnstep dnsource dnsine sin(0 -{{half_step}} {{frequency}} {{step_time}})
rdn dnsource dn {{source_ohm}}

.control
save vpk ibset dp dn
tran {{time_step}} {{stop}}
set wr_singlescale
set wr_vecnames
wrdata {{data}} v(vpk) v(ibset) v(dp) v(dn)
.endc
.end
