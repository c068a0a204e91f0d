hodxo start-up growth from a 1 mV kick, de-Qed resonator

* BLOCKS
xbias vdd 0 vgb iclamp ibset ibsq ibota ibdet hodxo_bias
xamp vdd 0 dp dn iclamp ibset ibota ibdet itail_amp hodxo_ampctl
vtail itail_amp itail 0
xcore vdd 0 xp xn dp dn itail vgb ibsq clk hodxo_core
vdd vdd 0 {vdd}

* RESONATOR, Q = 50
c0 xp xn 1p
cpadp xp 0 0.5p
cpadn xn 0 0.5p
rm xp motional1 200
lm motional1 motional2 20.7u
cm motional2 xn 207f

* PLL INPUT LOAD
rpll clk pll 100
cpll pll 0 150f
xpn pllout pll 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpp pllout pll vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* KICK
* A 30 mV step through 1 kohm and 50 fF on each pin gives about 1 mV across the pins.
vkickp kickp 0 pwl(0 0 20n 0 21n 0.03)
vkickn kickn 0 pwl(0 0 20n 0 21n -0.03)
rkickp kickp kickxp 1k
rkickn kickn kickxn 1k
ckickp kickxp xp 50f
ckickn kickxn xn 50f

.control
set num_threads=1
save xp xn vtail#branch
tran 0.05n 2.03u
meas tran tail find vtail#branch at=20n
let tail_ua = 1e6*tail
echo "tail_ua = $&tail_ua"
let vx = v(xp)-v(xn)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vx
.endc
.end
