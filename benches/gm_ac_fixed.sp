ZARDI Gm cell DC gain with the cascode gates held at fixed voltages

.include "$ROOT/benches/supply_dc.inc"
.include "$ROOT/benches/core_env.inc"

* REFERENCE CORE AT VOD = 0
* It sets the cascode gate voltages that the second stack gets as fixed levels.
xstack inp inn outp outn vcmfb xa xb ya yb gna gnb gpa gpb ibias vdd 0 zardi_gm_stack
xbn1 xa vrn gna vbp vdd 0 zardi_boostn
xbn2 xb vrn gnb vbp vdd 0 zardi_boostn
xbp1 ya vrp gpa ibias vbp vbpc vdd 0 zardi_boostp
xbp2 yb vrp gpb ibias vbp vbpc vdd 0 zardi_boostp
xcmfb outp outn vcmo vcmfb ibias vbpc vicm vdd 0 zardi_cmfb
xcap outp outn vcmo rst rstb vdd 0 zardi_intcap
bservo vdiff 0 v=0.1*tanh(1e5*(v(outn)-v(outp)))

* STACK UNDER TEST WITH FIXED CASCODE GATES
egna gnab 0 gna 0 1
egnb gnbb 0 gnb 0 1
egpa gpab 0 gpa 0 1
egpb gpbb 0 gpb 0 1
xstackb inpb innb outpb outnb vcmfbb xab xbb yab ybb gnab gnbb gpab gpbb ibias vdd 0 zardi_gm_stack
xcmfbb outpb outnb vcmo vcmfbb ibias vbpc vicm vdd 0 zardi_cmfb
xcapb outpb outnb vcmo rst rstb vdd 0 zardi_intcap
epb srcpb incm vdiffb 0 0.5
enb srcnb incm vdiffb 0 -0.5
rspb srcpb inpb 2k
rsnb srcnb innb 2k

* DC SERVO
vtargetb vtargetb 0 0
bservob vdiffb 0 v=0.1*tanh(1e5*(v(vtargetb)-v(outpb)+v(outnb)))

* RESET OPEN
vrst rst0 0 0
rrst rst0 rst 100
vrstb rstb0 0 {vdd}
rrstb rstb0 rstb 100

.control
set num_threads=1
save v(outpb) v(outnb) v(vdiffb) v(vcmo)
dc vtargetb -0.01 0.6 0.005
let vod = v(outpb) - v(outnb)
let vid = v(vdiffb)
let npts = length(vod)
if npts < 123
  echo "gm_ac_fixed: sweep stopped early"
  quit
end

* GAIN BY CENTRAL DIFFERENCE
let gdb = vector(npts)
let k = 1
while k < npts - 1
  let dvid = vid[k+1] - vid[k-1]
  if abs(dvid) > 1e-12
    let gdb[k] = 20 * log10(abs((vod[k+1] - vod[k-1]) / dvid))
  else
    let gdb[k] = 200
  end
  let k = k + 1
end

* FIGURES AT 50 MV STEPS
let k = 2
let step = 0
let swing = 0
let inside = 1
while k < npts - 1
  let here = vod[k]
  if inside > 0
    if gdb[k] >= 55
      let swing = 1000 * here
    else
      let inside = 0
    end
  end
  let k = k + 1
end
let k = 2
while step <= 400
  let here = 1000 * vod[k]
  if abs(here - step) < 2.5
    let g = gdb[k]
    echo "gain_at_vod_$&step = $&g"
    if step = 0
      echo "gain_db = $&g"
      let cmzero = (v(outpb)[k] + v(outnb)[k]) / 2
    end
    if step = 300
      let cmshift = 1000 * ((v(outpb)[k] + v(outnb)[k]) / 2 - cmzero)
      echo "cm_shift_300_mv = $&cmshift"
    end
    let step = step + 50
  end
  let k = k + 1
  if k >= npts - 1
    break
  end
end
let cm0 = 1000 * ((v(outpb)[2] + v(outnb)[2]) / 2 - v(vcmo)[2])
echo "cm_offset_mv = $&cm0"
echo "swing_mv = $&swing"
.endc
.end
