hodxo output duty cycle into the PLL input at a held regulated tail

* BLOCKS
xbias vdd 0 vgb iclamp ibset ibsq ibota ibdet hodxo_bias
xcore vdd 0 xp xn dp dn itail vgb ibsq clk hodxo_core
vdd vdd 0 {vdd}

* HELD REGULATED TAIL
* The regulated master current at tt and 3.3 V, as the power bench finds it.
* That bench fails when its finding moves away from this value.
* iclamp and the detector currents go to dummies.
.param tail_ua = 21.76
itail vdd itail {tail_ua*1e-6}
xdclamp iclamp iclamp 0 0 sg13_hv_nmos w=18u l=0.45u ng=2 m=1 as=6.12p ad=3.42p ps=37.36u pd=18.76u
xdset ibset ibset 0 0 sg13_hv_nmos w=6u l=0.45u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdota ibota ibota 0 0 sg13_hv_nmos w=3u l=0.45u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xddet ibdet ibdet 0 0 sg13_hv_nmos w=6u l=0.45u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
cwdp dp 0 30f
cwdn dn 0 30f

* RESONATOR, Q = 50
c0 xp xn 1p
cpadp xp 0 0.5p
cpadn xn 0 0.5p
* The series source holds Cm at 3.5 V, 350 uA of motional current, near the swing
* at the held tail, and drops to zero, so the branch rings from there.
rm xp motional1 200
lm motional1 motional2 20.7u
cm motional2 motional3 207f
vstart motional3 xn pwl(0 3.5 0.1n 0)

* PLL INPUT LOAD
rpll clk pll 100
cpll pll 0 150f
xpn pllout pll 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpp pllout pll vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
set num_threads=1
save clk
* settled by 0.3 us from the preset swing; 23 periods judged
tran 0.02n 0.6u 0.3u
let held_ua = 1e6*@itail[dc]
echo "tail_ua = $&held_ua"
set wr_singlescale
set wr_vecnames
wrdata duty.txt v(clk)
.endc
.end
