* SUPPLY, BIAS CURRENT AND REFERENCES RAMPED FROM ZERO OVER 1 US
vsup vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias pwl(0 0 1u 10u)
vrefp0 vrefp0 0 pwl(0 0 1u 0.8)
rrefp vrefp0 vrefp 50
vrefn0 vrefn0 0 pwl(0 0 1u 0.4)
rrefn vrefn0 vrefn 50
vcm0 vcm0 0 pwl(0 0 1u 0.6)
rcm vcm0 vcm 50

.include "$ROOT/benches/core_env.inc"

* ZERO INPUT
vdiff vdiff 0 0

* RESET HELD THROUGH THE RAMP, RELEASED AT 1.1 US FOR ONE WINDOW
brst rst0 0 v=v(vdd)*min(1, max(0, (1.1001e-6 - time) / 100e-12))
rrst rst0 rst 100
brstb rstb0 0 v=v(vdd)-v(rst0)
rrstb rstb0 rstb 100

.control
set num_threads=1
save v(outp) v(outn) v(vcmo) v(vrn) v(vrp) v(xcore.xgm.xa) v(xcore.xgm.xb) v(xcore.xgm.ya) v(xcore.xgm.yb)
save @n.xcore.xgm.xstack.xmncas1.nsg13_lv_nmos[ids] @n.xcore.xgm.xstack.xmncas2.nsg13_lv_nmos[ids]
save @n.xcore.xgm.xstack.xmpcas1.nsg13_lv_pmos[ids] @n.xcore.xgm.xstack.xmpcas2.nsg13_lv_pmos[ids]
tran 100p 1.15u 0 200p

* WINDOW END
let tend = 1.15e-6
meas tran vop find v(outp) at=1.15u
meas tran von find v(outn) at=1.15u
meas tran vcm find v(vcmo) at=1.15u
meas tran vxa find v(xcore.xgm.xa) at=1.15u
meas tran vxb find v(xcore.xgm.xb) at=1.15u
meas tran vya find v(xcore.xgm.ya) at=1.15u
meas tran vyb find v(xcore.xgm.yb) at=1.15u
meas tran vrnend find v(vrn) at=1.15u
meas tran vrpend find v(vrp) at=1.15u
meas tran ina find @n.xcore.xgm.xstack.xmncas1.nsg13_lv_nmos[ids] at=1.15u
meas tran inb find @n.xcore.xgm.xstack.xmncas2.nsg13_lv_nmos[ids] at=1.15u
meas tran ipa find @n.xcore.xgm.xstack.xmpcas1.nsg13_lv_pmos[ids] at=1.15u
meas tran ipb find @n.xcore.xgm.xstack.xmpcas2.nsg13_lv_pmos[ids] at=1.15u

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
let brerr = abs(abs(ina) - idesign)
if abs(abs(inb) - idesign) > brerr
  let brerr = abs(abs(inb) - idesign)
end
if abs(abs(ipa) - idesign) > brerr
  let brerr = abs(abs(ipa) - idesign)
end
if abs(abs(ipb) - idesign) > brerr
  let brerr = abs(abs(ipb) - idesign)
end
let brerr = 100 * brerr / idesign

let cmerr = 1000 * abs((vop + von) / 2 - vcm)
echo "aux_err_mv = $&auxerr"
echo "branch_err_pct = $&brerr"
if auxerr <= 50
  if brerr <= 20
    echo "cm_err_mv = $&cmerr"
  end
end
.endc
