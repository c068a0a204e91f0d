{{head}}
{{blocks}}
{{resonator_pins}}
{{pll_load}}
.control
save vclamp#branch vtail#branch {{control}}
op
let clamp_ua = 1e6*vclamp#branch
let startup_ua = 1e6*vtail#branch
let control_v = v({{control}})
echo "clamp_ua = $&clamp_ua"
echo "startup_ua = $&startup_ua"
echo "control_v = $&control_v"
.endc
.end
