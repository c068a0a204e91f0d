{{head}}
{{blocks}}
{{resonator_pins}}
{{pll_load}}
* TEST CURRENT INTO XP, OUT OF XN
iac xn xp dc 0 ac 1

.control
save xp xn dp dn
op
let vds_p = v(dp)-v(xp)
let vds_n = v(dn)-v(xn)
echo "vds_p = $&vds_p"
echo "vds_n = $&vds_n"
ac lin {{points}} {{low}} {{high}}
set wr_singlescale
set wr_vecnames
wrdata {{data}} v(xp) v(xn)
.endc
.end
