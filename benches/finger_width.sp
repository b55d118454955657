ZARDI NMOS current per um against finger width at l = 2 um

* Gate and drain at the reference's operating point at ss_cold.
vg g 0 0.34
vd d 0 0.137
va d da 0
vb d db 0
vc d dc 0
x1 da g 0 0 sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=34.72u pd=17.52u
x2 db g 0 0 sg13_lv_nmos w=30u l=2u ng=4 as=7.5p ad=5.7p ps=47u pd=31.52u
x3 dc g 0 0 sg13_lv_nmos w=40u l=2u ng=5 as=8.56p ad=8.56p ps=50.14u pd=50.14u

.control
set num_threads=1
op
let x = 1e6 * i(va) / 16
echo "fingers_8u_ng2_ua_per_um = $&x"
let x = 1e6 * i(vb) / 30
echo "fingers_7u5_ng4_ua_per_um = $&x"
let x = 1e6 * i(vc) / 40
echo "fingers_8u_ng5_ua_per_um = $&x"
.endc
.end
