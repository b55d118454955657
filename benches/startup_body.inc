* SUPPLY, BIAS CURRENT AND REFERENCES RAMPED FROM ZERO OVER 1 US
vsup vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias pwl(0 0 1u 10u)
vrefp0 vrefp0 0 pwl(0 0 1u 0.8)
rrefp vrefp0 vrefp 50
vrefn0 vrefn0 0 pwl(0 0 1u 0.4)
rrefn vrefn0 vrefn 50
vcm0 vcm0 0 pwl(0 0 1u 0.6)
rcm vcm0 vcm 50

* BIAS, CORE AND DAC AS IN ZARDI_AFE
* The Gm branches draw their supply through vbra and vbrb, which stand in for the joins
* that zardi_afe makes, so the branch currents are read at the core's pins.
xbias ibias vicm vrn vrp vcmo vbp vbpc vdd 0 zardi_bias
xcore inp inn outp outn vcmo rst rstb hold holdb vrn vrp ibias vbp vbpc vicm
+ vcmfb vcmfb xa xb ya yb xa xb ya yb vdd_a vdd_b vdd 0 zardi_core
vbra vdd vdd_a 0
vbrb vdd vdd_b 0
xdac outp outn vcm vcm lo topp topn vrefp vrefn vcm vcmo smp smpb rstd rstdb lo
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ hi hi hi hi hi hi hi hi hi vdd 0 zardi_dac
cwoutp outp 0 20f
cwoutn outn 0 20f
cwtopp topp 0 5f
cwtopn topn 0 5f
cwvcmo vcmo 0 20f
cwvrn vrn 0 10f
cwvrp vrp 0 10f
cwvbp vbp 0 10f
cwvbpc vbpc 0 10f
cwibias ibias 0 10f
cwvicm vicm 0 5f

* ZERO INPUT FROM THE SQUARER'S IMPEDANCE
rsp vicm inp 2k
csp inp 0 100f
rsn vicm inn 2k
csn inn 0 100f

* CONTROLS AT THEIR RESET LEVELS
* The integrator reset and the input short are held through the ramp and for 1.1 us after it,
* which is the reset time that rst_n must give after power-up, and are then released for
* one window. The DAC stays in reset with its top plates on vcm, and rejoins at 40 ns
* of the window as in the SAR's first period: its reset opens, then its input switches close.
brst rst0 0 v=v(vdd)*min(1, max(0, (2.1001e-6 - time) / 100e-12))
rrst rst0 rst 100
brstb rstb0 0 v=v(vdd)-v(rst0)
rrstb rstb0 rstb 100
rhold rst0 hold 100
rholdb rstb0 holdb 100
brstd rstd0 0 v=v(vdd)*min(1, max(0, (2.1401e-6 - time) / 100e-12))
rrstd rstd0 rstd 100
brstdb rstdb0 0 v=v(vdd)-v(rstd0)
rrstdb rstdb0 rstdb 100
bsmp smp0 0 v=v(vdd)*min(1, max(0, (time - 2.1404e-6) / 100e-12))
rsmp smp0 smp 100
bsmpb smpb0 0 v=v(vdd)-v(smp0)
rsmpb smpb0 smpb 100
bhi hi0 0 v=v(vdd)
rhi hi0 hi 100
rlo lo 0 100

.control
set num_threads=1
save v(outp) v(outn) v(vcmo) v(vrn) v(vrp) v(xa) v(xb) v(ya) v(yb) i(vbra) i(vbrb)
tran 100p 2.15u 0 200p

* WINDOW END
meas tran vop find v(outp) at=2.15u
meas tran von find v(outn) at=2.15u
meas tran vcm find v(vcmo) at=2.15u
meas tran vxa find v(xa) at=2.15u
meas tran vxb find v(xb) at=2.15u
meas tran vya find v(ya) at=2.15u
meas tran vyb find v(yb) at=2.15u
meas tran vrnend find v(vrn) at=2.15u
meas tran vrpend find v(vrp) at=2.15u
meas tran ipa find i(vbra) at=2.15u
meas tran ipb find i(vbrb) at=2.15u

* AUX SENSE NODES AGAINST THEIR REFERENCES
let auxerr = abs(vxa - vrnend)
if abs(vxb - vrnend) > auxerr
  let auxerr = abs(vxb - vrnend)
end
if abs(vya - vrpend) > auxerr
  let auxerr = abs(vya - vrpend)
end
if abs(vyb - vrpend) > auxerr
  let auxerr = abs(vyb - vrpend)
end
let auxerr = 1000 * auxerr

* BRANCH CURRENTS AGAINST THE TAIL DESIGN OF 7.5 X IBIAS
let idesign = 75e-6
let brerr = abs(abs(ipa) - idesign)
if abs(abs(ipb) - idesign) > brerr
  let brerr = abs(abs(ipb) - idesign)
end
let brerr = 100 * brerr / idesign

* BRANCH CURRENTS AGAINST THE BENCH REFERENCE TIMES THE MIRROR RATIO
* The signed error of the worse branch, so that a low and a high branch read apart.
let imirror = 7.5 * 10e-6
let brcura = 100 * (abs(ipa) - imirror) / imirror
let brcurb = 100 * (abs(ipb) - imirror) / imirror
let brcur = brcura
if abs(brcurb) > abs(brcura)
  let brcur = brcurb
end

let cmerr = 1000 * abs((vop + von) / 2 - vcm)
echo "vcmo_v = $&vcm"
echo "aux_err_mv = $&auxerr"
echo "branch_err_pct = $&brerr"
echo "branch_current_pct = $&brcur"
if auxerr <= 50
  if brerr <= 20
    echo "cm_err_mv = $&cmerr"
  end
end
.endc
