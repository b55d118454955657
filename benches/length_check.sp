ZARDI NMOS current against channel length at the same W/L

vg g 0 0.27
vd d 0 0.5
va d da 0
vb d db 0
vc d dc 0
vdd2 d dd 0
* L = 2 um, 16 um
x1 da g 0 0 sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=34.72u pd=17.52u
* L = 4.6 um at the same W/L
x2 db g 0 0 sg13_lv_nmos w=36.8u l=4.6u ng=2 as=11.41p ad=6.99p ps=74.84u pd=37.56u
* two 2 um devices in series at the same W/L
x3 dc g m3 0 sg13_lv_nmos w=32u l=2u ng=2 as=9.92p ad=6.08p ps=65.24u pd=32.76u
x4 m3 g 0 0 sg13_lv_nmos w=32u l=2u ng=2 as=9.92p ad=6.08p ps=65.24u pd=32.76u
* three 2 um devices in series at the same W/L
x5 dd g m5 0 sg13_lv_nmos w=48u l=2u ng=2 as=14.88p ad=9.12p ps=97.24u pd=48.76u
x6 m5 g m6 0 sg13_lv_nmos w=48u l=2u ng=2 as=14.88p ad=9.12p ps=97.24u pd=48.76u
x7 m6 g 0 0 sg13_lv_nmos w=48u l=2u ng=2 as=14.88p ad=9.12p ps=97.24u pd=48.76u
.control
set num_threads=1
foreach vgs 0.2 0.25 0.27 0.3 0.35 0.4
alter vg $vgs
foreach vds 0.2 0.5
alter vd $vds
op
let a=1e6*i(va)
let b=1e6*i(vb)
let c=1e6*i(vc)
let d=1e6*i(vdd2)
echo "vgs $vgs vds $vds: l2 $&a l46 $&b stack2 $&c stack3 $&d uA"
end
end
.endc
.end
