{{head}}
{{blocks}}
{{resonator_pins}}
{{pll_load}}
* FORCED OTA OUTPUT
vforce {{control}} 0 0

.control
save vamp#branch itail
dc vforce 0 {{rail}} {{sweep_step}}
set wr_singlescale
set wr_vecnames
wrdata {{vtoi_data}} i(vamp)
dc itail {{low}} {{high}} {{step}}
wrdata {{master_data}} v(itail)
.endc
.end
