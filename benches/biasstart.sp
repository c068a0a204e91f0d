hodxo_bias start-up from fast and slow supply ramps

* SUPPLIES
vfast sfast 0 pwl(0 0 1u {vdd})
rfast sfast vddf 1
vslow sslow 0 pwl(0 0 100u {vdd})
rslow sslow vdds 1

* FAST RAMP
xfast vddf 0 vgbf iclampf ibsetf ibsqf ibotaf ibdetf hodxo_bias
vmcf iclampf rcf 0
xrcf rcf rcf 0 0 sg13_hv_nmos w=18u l=0.45u ng=2 m=1 as=6.12p ad=3.42p ps=37.36u pd=18.76u
vmsf ibsetf rsf 0
xrsf rsf rsf 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrqf ibsqf ibsqf 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrof ibotaf ibotaf 0 0 sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xrdf ibdetf ibdetf 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrgf vgbf gatef 0 rhigh w=0.5u l=40u m=1 b=0
xcgf gatef 0 cap_cmim w=15u l=15u m=1

* SLOW RAMP
xslow vdds 0 vgbs iclamps ibsets ibsqs ibotas ibdets hodxo_bias
vmcs iclamps rcs 0
xrcs rcs rcs 0 0 sg13_hv_nmos w=18u l=0.45u ng=2 m=1 as=6.12p ad=3.42p ps=37.36u pd=18.76u
vmss ibsets rss 0
xrss rss rss 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrqs ibsqs ibsqs 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xros ibotas ibotas 0 0 sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xrds ibdets ibdets 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrgs vgbs gates 0 rhigh w=0.5u l=40u m=1 b=0
xcgs gates 0 cap_cmim w=15u l=15u m=1

.control
set num_threads=1
save i(vmcf) i(vmsf) i(vmcs) i(vmss) i(vslow) v(vdds) v(vgbs)
tran 20n 110u

* SETTLED CURRENTS
* Each measure starts from a sentinel, so that one which finds nothing is not printed.
let ifast = -1
let islow = -1
let iset = -1
let idd = 1
let vsup = -1
let vgb = -1
meas tran ifast find i(vmcf) at=11u
meas tran islow find i(vmcs) at=110u
meas tran iset find i(vmss) at=110u
meas tran idd find i(vslow) at=110u
meas tran vsup find v(vdds) at=110u
meas tran vgb find v(vgbs) at=110u

if ifast > -1 & islow > -1
  let iref = 0.5e6 * min(ifast, islow)
  echo "iref_ua = $&iref"
  let iclamp = 1e6 * islow
  echo "iclamp_ua = $&iclamp"
end
if iset > -1
  let ibset = 1e6 * iset
  echo "ibset_ua = $&ibset"
end
if vgb > -1 & vsup > -1
  let drop = vsup - vgb
  echo "vgb_drop_v = $&drop"
end
if idd < 1
  let itotal = -1e6 * idd
  echo "idd_ua = $&itotal"
end
.endc
.end
