source follower noise for the reader tests
* Run here by ngspice -b noise.sp with the kit's OSDI models loaded; it writes noise.asciiraw and noise_acplot.asciiraw.
* noise_negative.asciiraw and noise_truncated.asciiraw are copies of noise.asciiraw with one
* value negated and with the last points cut.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27

vdd vdd 0 3.3
vg bias 0 2.0
xr1 vdd d 0 rppd w=4e-6 l=12e-6 m=1 b=0
xr2 bias g 0 rhigh w=0.5e-6 l=20e-6 m=1 b=0
xm1 d g s 0 sg13_hv_nmos w=20u l=0.45u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
itail s 0 100u
iport 0 s dc 0 ac 1

.control
set sqrnoise
noise v(s) iport dec 1 10 1e8 1
setplot noise1
set filetype=ascii
write noise.asciiraw
ac dec 1 10 1e8
write noise_acplot.asciiraw
.endc
.end
