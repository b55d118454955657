ZARDI model: comparator threshold from a slow input ramp

* SUPPLIES
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* CLOCK
* Rising edges at 5, 15, .. ns through the output resistance of the clock buffer.
vclk clks 0 pulse(0 {vdd} 5n 80p 80p 4.92n 10n)
rclk clks clk 300

* INPUT RAMP
* The difference rises by 2 x span over 40 decisions about the top plates' common mode
* after sampling: first 1 mV a decision from -20 mV, then 0.1 mV a decision about the
* first run's threshold. A mismatch sample's offset can reach several mV.
.param center = 0
.param span = 20m
vdif dif 0 pwl(0 {center - span} 10n {center - span} 410n {center + span})
einp srcp 0 vol = '0.58 + v(dif) / 2'
einn srcn 0 vol = '0.58 - v(dif) / 2'
rinp srcp inp 100
rinn srcn inn 100
cinp inp 0 0.55p
cinn inn 0 0.55p

* DEVICE UNDER TEST
xdut inp inn clk outp outn vddc 0 zardi_comp
cloadp outp 0 5f
cloadn outn 0 3f

.control
set num_threads=1
save v(outp) v(dif) v(vdd)

* COARSE RAMP
tran 20p 420n 0 50p
meas tran vsup find v(vdd) at=1n
let threshold = 0
let found = 0
let k = 0
while k < 40
  let t_edge = 15n + 10n * k
  meas tran v_dif find v(dif) at=$&t_edge
  let t_read = t_edge + 4n
  meas tran v_out find v(outp) at=$&t_read
  if (found eq 0) & (v_out gt (vsup / 2))
    let threshold = v_dif
    let found = 1
  end
  let k = k + 1
end

* FINE RAMP
alterparam center = $&threshold
alterparam span = 2m
reset
tran 20p 420n 0 50p
meas tran vsup find v(vdd) at=1n
let k = 0
while k < 40
  let t_edge = 15n + 10n * k
  let t_read = t_edge + 4n
  meas tran v_dif find v(dif) at=$&t_edge
  meas tran v_out find v(outp) at=$&t_read
  let high = v_out gt (vsup / 2)
  echo "comp_dif_$&k = $&v_dif"
  echo "comp_high_$&k = $&high"
  let k = k + 1
end
.endc
.end
