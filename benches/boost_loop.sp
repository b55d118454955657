ZARDI cascode boost loop gains

.include "$ROOT/benches/supply_dc.inc"
.include "$ROOT/benches/core_env.inc"

* CORE WITH EACH BOOST LOOP BROKEN AT ITS AUX INPUT
* The aux input is a MOS gate, so no load replica is needed at the break. Loop k is open
* when brk_k = 1: its aux input gets the DC of the sense node through 1 GH and the test
* signal through 1 F. Every other loop is closed through 1 mohm.
.param brk_na=0 brk_nb=0 brk_pa=0 brk_pb=0
xcore inp inn outp outn vcmo rst rstb hold holdb vrn vrp ibias vbp vbpc vicm
+ vcmfb vcmfb xa xb ya yb bin_na bin_nb bin_pa bin_pb vdd vdd vdd 0 zardi_core
.include "$ROOT/ip/zardi_core.spice"

lbna xa bin_na 1g
rbna xa bin_na {1m + 1e12 * brk_na}
cina bin_na ina 1
rina ina sna {1e12 - (1e12 - 1m) * brk_na}
vina sna 0 dc 0 ac 1
lbnb xb bin_nb 1g
rbnb xb bin_nb {1m + 1e12 * brk_nb}
cinb bin_nb inb 1
rinb inb snb {1e12 - (1e12 - 1m) * brk_nb}
vinb snb 0 dc 0 ac 1
lbpa ya bin_pa 1g
rbpa ya bin_pa {1m + 1e12 * brk_pa}
cipa bin_pa ipa 1
ripa ipa spa {1e12 - (1e12 - 1m) * brk_pa}
vipa spa 0 dc 0 ac 1
lbpb yb bin_pb 1g
rbpb yb bin_pb {1m + 1e12 * brk_pb}
cipb bin_pb ipb 1
ripb ipb spb {1e12 - (1e12 - 1m) * brk_pb}
vipb spb 0 dc 0 ac 1

* DC SERVO
* It holds vod at zero at DC only, through 1 Gohm and 1 F.
bservo vsrv 0 v=0.1*tanh(1e5*(v(outn)-v(outp)))
rsrv vsrv vdiff 1g
csrv vdiff 0 1

* RESET OPEN
vrst rst0 0 0
rrst rst0 rst 100
rhold rst0 hold 100
rholdb rstb0 holdb 100
vrstb rstb0 0 {vdd}
rrstb rstb0 rstb 100

.control
set num_threads=1
save v(xa) v(xb) v(ya) v(yb) v(bin_na) v(bin_nb) v(bin_pa) v(bin_pb)
set pm_na = -1000
set pm_nb = -1000
set pm_pa = -1000
set pm_pb = -1000

* N LOOP, BRANCH A
alterparam brk_na=1
reset
ac dec 40 1k 100g
let loopgain = -v(xa) / v(bin_na)
let mag = db(loopgain)
let phase = 180 / pi * cph(loopgain)
meas ac ugf when mag=0 fall=1
meas ac phu find phase when mag=0 fall=1
if vecmax(mag) > 10
  let pm = 180 + phu
  set pm_na = "$&pm"
  let dcg = vecmax(mag)
  set peak_na = "$&dcg"
  set ugf_na = "$&ugf"
end

* N LOOP, BRANCH B
alterparam brk_na=0
alterparam brk_nb=1
reset
ac dec 40 1k 100g
let loopgain = -v(xb) / v(bin_nb)
let mag = db(loopgain)
let phase = 180 / pi * cph(loopgain)
meas ac ugf when mag=0 fall=1
meas ac phu find phase when mag=0 fall=1
if vecmax(mag) > 10
  let pm = 180 + phu
  set pm_nb = "$&pm"
  let dcg = vecmax(mag)
  set peak_nb = "$&dcg"
  set ugf_nb = "$&ugf"
end

* P LOOP, BRANCH A
alterparam brk_nb=0
alterparam brk_pa=1
reset
ac dec 40 1k 100g
let loopgain = -v(ya) / v(bin_pa)
let mag = db(loopgain)
let phase = 180 / pi * cph(loopgain)
meas ac ugf when mag=0 fall=1
meas ac phu find phase when mag=0 fall=1
if vecmax(mag) > 10
  let pm = 180 + phu
  set pm_pa = "$&pm"
  let dcg = vecmax(mag)
  set peak_pa = "$&dcg"
  set ugf_pa = "$&ugf"
end

* P LOOP, BRANCH B
alterparam brk_pa=0
alterparam brk_pb=1
reset
ac dec 40 1k 100g
let loopgain = -v(yb) / v(bin_pb)
let mag = db(loopgain)
let phase = 180 / pi * cph(loopgain)
meas ac ugf when mag=0 fall=1
meas ac phu find phase when mag=0 fall=1
if vecmax(mag) > 10
  let pm = 180 + phu
  set pm_pb = "$&pm"
  let dcg = vecmax(mag)
  set peak_pb = "$&dcg"
  set ugf_pb = "$&ugf"
end

* ONE FIGURE A LOOP
if $pm_na > -999
  echo "peak_gain_na_db = $peak_na"
  echo "ugf_na_hz = $ugf_na"
  echo "pm_deg = $pm_na"
end
if $pm_nb > -999
  echo "peak_gain_nb_db = $peak_nb"
  echo "ugf_nb_hz = $ugf_nb"
  echo "pm_deg = $pm_nb"
end
if $pm_pa > -999
  echo "peak_gain_pa_db = $peak_pa"
  echo "ugf_pa_hz = $ugf_pa"
  echo "pm_deg = $pm_pa"
end
if $pm_pb > -999
  echo "peak_gain_pb_db = $peak_pb"
  echo "ugf_pb_hz = $ugf_pb"
  echo "pm_deg = $pm_pb"
end
.endc
.end
