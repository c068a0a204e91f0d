hodxo loop gain and Zc at the start-up tail

* BLOCKS
xbias vdd 0 vgb iclamp ibset ibsq ibota ibdet hodxo_bias
xamp vdd 0 dp dn iclamp ibset ibota ibdet itail_amp hodxo_ampctl
vtail itail_amp itail 0
xcore vdd 0 xp xn dp dn itail vgb ibsq clk hodxo_core
vdd vdd 0 {vdd}

* RESONATOR PINS, MOTIONAL BRANCH OPEN
c0 xp xn 1p
cpadp xp 0 0.5p
cpadn xn 0 0.5p

* PLL INPUT LOAD
rpll clk pll 100
cpll pll 0 150f
xpn pllout pll 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpp pllout pll vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* TEST CURRENT INTO XP, OUT OF XN
iac xn xp dc 0 ac 1

.control
set num_threads=1
save xp xn vtail#branch
op
let tail_ua = 1e6*i(vtail)
echo "tail_ua = $&tail_ua"

ac lin 101 66.8meg 86.8meg
let zc = v(xp)-v(xn)
let rezc = real(zc)
let imzc = imag(zc)
meas ac re_zc find rezc at=76.8meg
meas ac im_zc find imzc at=76.8meg
let loop_gain = -re_zc/200
echo "re_zc_ohm = $&re_zc"
echo "im_zc_ohm = $&im_zc"
echo "loop_gain = $&loop_gain"
.endc
.end
