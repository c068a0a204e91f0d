{{head}}
{{blocks}}
{{resonator_pins}}
{{pll_load}}
.control
save vclamp#branch vtail#branch
op
let clamp_ua = 1e6*vclamp#branch
let startup_ua = 1e6*vtail#branch
echo "clamp_ua = $&clamp_ua"
echo "startup_ua = $&startup_ua"
.endc
.end
