{{head}}
{{blocks}}
{{resonator_pins}}
{{pll_load}}
.control
save {{detected}} {{set_point}} vclamp#branch vstart#branch dp dn
tran {{step}} {{stop}} {{record_from}}
set wr_singlescale
set wr_vecnames
wrdata {{data}} v({{detected}}) v({{set_point}}) i(vclamp) i(vstart) v(dp) v(dn)
.endc
.end
