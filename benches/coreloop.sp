hodxo_core loop gain alone at the smallest start-up tail

* SMALLEST START-UP TAIL OF THE FOUR CORNERS
* loopgain prints the start-up tail that hodxo_ampctl commands; ss_cold gives the least, 28.47 uA.
.param itail_ua = 28.4

* CORE
xcore vdd 0 xp xn dp dn itail vgb ibsq clk hodxo_core
vdd vdd 0 {vdd}

* BENCH BIAS
* hodxo_bias holds vgb 1.25 to 1.37 V below vdd over the corners and sends about 10 uA into ibsq.
itail vdd itail {itail_ua*1u}
vgbset vdd vgbsrc 1.31
rgb vgbsrc vgb 20k
xcgb vdd vgb cap_cmim w=35u l=35u m=1
ibsq vdd ibsq 10u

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
save xp xn itail
op
let tail_ua = 1e6*@itail[dc]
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
