ZARDI CMFB loop gain

.include "$ROOT/benches/supply_dc.inc"
.include "$ROOT/benches/core_env.inc"

* CORE WITH THE CM LOOP BROKEN AT VCMFB
* The CMFB output vfb keeps its own load, and the Gm cell's source gates vsrc get the DC
* of vfb through 1 GH and the test signal through 1 F. The source gates' capacitance is
* left on vsrc, so a dummy copy of the PMOS sources loads vfb in its place.
xcore inp inn outp outn vcmo rst rstb hold holdb vrn vrp ibias vbp vbpc vicm
+ vfb vsrc xa xb ya yb xa xb ya yb vdd vdd vdd 0 zardi_core
.include "$ROOT/ip/zardi_core.spice"
lbreak vfb vsrc 1g
cinj vsrc inj 1
vinj inj 0 dc 0 ac 1
edummy ydummy 0 vrp 0 1
xdummy1 ydummy vfb vdd vdd sg13_lv_pmos w=120u l=1.2u ng=16 as=30p ad=22.8p ps=188u pd=126u
xdummy2 ydummy vfb vdd vdd sg13_lv_pmos w=120u l=1.2u ng=16 as=30p ad=22.8p ps=188u pd=126u

* INPUT AND RESET
vdiff vdiff 0 0
vrst rst0 0 0
rrst rst0 rst 100
rhold rst0 hold 100
rholdb rstb0 holdb 100
vrstb rstb0 0 {vdd}
rrstb rstb0 rstb 100

.control
set num_threads=1
save v(vfb) v(vsrc) v(outp) v(outn) v(vcmo)

* DAC JOINED, THEN C_INT ALONE
* Results are kept in shell variables, because every ac run starts a new plot.
set pmj = -1000
set pma = -1000
ac dec 40 1k 10g
let loopgain = -v(vfb) / v(vsrc)
let mag = db(loopgain)
let phase = 180 / pi * cph(loopgain)
meas ac ugf when mag=0 fall=1
meas ac phu find phase when mag=0 fall=1
if mag[0] > 20
  let pm = 180 + phu
  set pmj = "$&pm"
  set ugfj = "$&ugf"
end

alterparam dacjoin=0
reset
ac dec 40 1k 10g
let loopgain = -v(vfb) / v(vsrc)
let mag = db(loopgain)
let phase = 180 / pi * cph(loopgain)
meas ac ugf when mag=0 fall=1
meas ac phu find phase when mag=0 fall=1
if mag[0] > 20
  let pm = 180 + phu
  set pma = "$&pm"
  set ugfa = "$&ugf"
end

if $pmj > -999
  if $pma > -999
    echo "ugf_joined_hz = $ugfj"
    echo "ugf_alone_hz = $ugfa"
    echo "pm_joined_deg = $pmj"
    echo "pm_alone_deg = $pma"
    let pmmin = $pmj
    if $pma < $pmj
      let pmmin = $pma
    end
    echo "pm_deg = $&pmmin"
  end
end
.endc
.end
