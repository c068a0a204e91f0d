hodxo whole macro from a supply ramp, de-Qed resonator
.include $ROOT/spice/hodxo.spice

* MACRO AND SUPPLY
xdut vdd 0 xp xn clk hodxo
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1

* RESONATOR, Q = 50
* The pads differ by 10 fF. The ramp then gives the differential seed that noise gives in silicon.
c0 xp xn 1p
cpadp xp 0 0.50p
cpadn xn 0 0.51p
rm xp motional1 200
lm motional1 motional2 20.7u
cm motional2 xn 207f

* PLL INPUT LOAD
rpll clk pll 100
cpll pll 0 150f
xpn pllout pll 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpp pllout pll vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* MEASURE AT HALF SUPPLY
.csparam half={vdd/2}

.control
set num_threads=1
save clk xdut.xamp.vctl
tran 0.1n 5u
meas tran edge_first when v(clk)=half rise=1 from=4u
meas tran edge_last when v(clk)=half rise=61 from=4u
let f_out_mhz = 60/(edge_last-edge_first)/1e6
echo "f_out_mhz = $&f_out_mhz"

* OTA OUTPUT SOON AFTER POWER-UP
* Low means the discharged compensation capacitor commands the whole clamped tail.
meas tran ota_out find v(xdut.xamp.vctl) at=2u
echo "ota_out_2us_v = $&ota_out"
.endc
.end
