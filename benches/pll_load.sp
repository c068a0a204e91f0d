* PLL INPUT LOAD
* on its own supply, so that it stays out of the macro's power
vpll vpll 0 {supply}
rpll clk pll 100
cpll pll 0 150f
xpn pllout pll 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpp pllout pll vpll vpll sg13_hv_pmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
