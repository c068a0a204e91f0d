hodxo power-up from a supply ramp, de-Qed resonator
{{includes}}

{{options}}

.param supply={{supply}}

* MACRO AND SUPPLY
xdut vdd 0 xp xn clk hodxo
vsupply ramp 0 pwl(0 0 1u {supply})
rsupply ramp vdd 1

* RESONATOR, Q = 50
* The pads differ by 10 fF, so the ramp gives a differential seed.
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

* ENVELOPE METER
* mean square of the drain difference over 100 ns, about 7 periods; it loads no node
bsquare square 0 v=(v(xdut.dp)-v(xdut.dn))^2
rsquare square mean_square 1k
csquare mean_square 0 100p

* TAIL GATE METER
bgate gate 0 v=v({{tail_gate}})
rgate gate gate_mean 1k
cgate gate_mean 0 100p

* SETTLING METER
* held rises by 1 V per us while the filtered gate lies inside the gate voltages of
* the regulated tail -1 % and +1 % (from the master sweep), and falls back to zero
* within some 10 ns once it leaves. It loads no node of the macro.
bheld 0 held i=((v(gate_mean) > {{gate_low}}) && (v(gate_mean) < {{gate_high}})) ? 1m : -0.1*v(held)
cheld held 0 1n

.control
save mean_square gate_mean held {{control}} {{detected}}
set wr_singlescale
set wr_vecnames
* The run ends once the tail has held in the band for {{held_us}} us, or at the limit.
* ngspice tests the condition on the interpolated points, every {{print_step}} s.
let checkpoint = {{checkpoint}}
stop when v(held) > {{held_us}}
stop when time > $&checkpoint
tran {{print_step}} {{limit}} 0 {{max_step}}

* CHECKPOINTS
* The record so far is written every {{checkpoint}} s, so that a run stopped by hand
* keeps it. Each halt clears the breakpoints, so both are set again.
let last = length(time) - 1
while (time[last] < {{limit}} - {{print_step}}) & (held[last] <= {{held_us}})
  wrdata {{partial}} {{record}}
  delete all
  let checkpoint = checkpoint + {{checkpoint}}
  stop when v(held) > {{held_us}}
  stop when time > $&checkpoint
  resume
  let last = length(time) - 1
end
rusage all
wrdata {{data}} {{record}}
.endc
.end
