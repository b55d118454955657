* DC SERVO
* A bench-only servo sets the input that holds vod at vtarget, so the open-loop transfer
* curve can be swept without the output running into a rail. Its output is limited to
* 100 mV so that the operating point can't settle with the input pair driven off.
vtarget vtarget 0 0
bservo vdiff 0 v=0.1*tanh(1e5*(v(vtarget)-v(outp)+v(outn)))

* RESET AND INPUT SHORT OPEN
vrst rst0 0 0
rrst rst0 rst 100
rhold rst0 hold 100
rholdb rstb0 holdb 100
vrstb rstb0 0 {vdd}
rrstb rstb0 rstb 100

.control
set num_threads=1
save v(outp) v(outn) v(vdiff) v(vcmo)
dc vtarget -0.01 0.6 0.005
let vod = v(outp) - v(outn)
let vid = v(vdiff)
let npts = length(vod)
if npts < 123
  echo "gain sweep stopped early"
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
      let cmzero = (v(outp)[k] + v(outn)[k]) / 2
    end
    if step = 300
      let cmshift = 1000 * ((v(outp)[k] + v(outn)[k]) / 2 - cmzero)
      echo "cm_shift_300_mv = $&cmshift"
    end
    let step = step + 50
  end
  let k = k + 1
  if k >= npts - 1
    break
  end
end
let cm0 = 1000 * ((v(outp)[2] + v(outn)[2]) / 2 - v(vcmo)[2])
echo "cm_offset_mv = $&cm0"
echo "swing_mv = $&swing"
.endc
