{{head}}
{{blocks}}
{{resonator_pins}}
{{pll_load}}
* TEST CURRENT INTO XP, OUT OF XN
iac xn xp dc 0 ac 1

.control
ac lin 1 {{port_frequency}} {{port_frequency}}
let port_ohm = real(v(xp)-v(xn))
echo "port_ohm = $&port_ohm"

* sqrnoise keeps every density in V^2/Hz, so that a negative contribution stays
* visible instead of turning into nan.
set sqrnoise
noise v(xp,xn) iac dec {{points}} {{low}} {{high}} 1
setplot noise1

* The ascii raw file keeps the contribution names that hold spaces.
set filetype=ascii
write {{data}}
.endc
.end
