hodxo kick with the motional branch removed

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

* KICK
* A 0.25 V step through 1 kohm and 50 fF on each pin gives about 10 mV across the pins.
vkickp kickp 0 pwl(0 0 20n 0 21n 0.25)
vkickn kickn 0 pwl(0 0 20n 0 21n -0.25)
rkickp kickp kickxp 1k
rkickn kickn kickxn 1k
ckickp kickxp xp 50f
ckickn kickxn xn 50f

.control
set num_threads=1
save xp xn dp dn vtail#branch
tran 0.1n 2.02u
let vx = v(xp)-v(xn)
let vd = v(dp)-v(dn)
meas tran tail find vtail#branch at=20n
meas tran x_end avg vx from=1.92u to=2.02u
meas tran d_start avg vd from=10n to=19n
meas tran d_end avg vd from=1.92u to=2.02u
let swing = abs(vx-x_end)
meas tran early max swing from=22n to=122n
meas tran late max swing from=1.02u to=1.12u
let tail_ua = 1e6*tail
let kick_mv = 1000*early
let decay_db = 20*log10(late/early)
let latch_mv = 1000*abs(d_end-d_start)
echo "tail_ua = $&tail_ua"
echo "kick_mv = $&kick_mv"
echo "decay_db = $&decay_db"
echo "latch_mv = $&latch_mv"
.endc
.end
