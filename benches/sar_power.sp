ZARDI SAR control as routed, on transistors: supply power in the channel's clocking
.param edge = 100p

* ACCURACY
* reltol 1e-3 reads the power 1.5 % higher than the configured 1e-4 at tt (133.3 against
* 131.3 uW) in half the time.
.options reltol=1e-3

* SUPPLIES
* The logic has a supply of its own, so that its power is read apart from the drivers'.
vlogic vlogic 0 {vdd}
vdrv vdrv 0 {vdd}

* CLOCK AND RESET
* As in the channel bench: the first rising edge at 10 ns, rst_n released at 53 ns.
vclk clk_s 0 pulse(0 {vdd} 10n {edge} {edge} {5n - edge} 10n)
rclk clk_s clk 100
vrstn rstn_s 0 pwl(0 {vdd} 0.2n {vdd} {0.2n + edge} 0 53n 0 {53n + edge} {vdd})
rrstn rstn_s rst_n 1k

* COMPARATOR
* The comparator's nor latch changes about 1 ns after the rising edge that clocks it,
* through the latch's own output resistance. decisions, set by the script that runs the
* deck, holds cmp low (0) or high (1), or flips it on every clock cycle (2).
vcmp cmp_s 0 pulse({(decisions == 1) ? vdd : 0} {(decisions != 0) ? vdd : 0} 61n {edge} {edge} {10n - edge} 20n)
rcmp cmp_s cmp 3k
ccmp cmp 0 2f

* SAR CONTROL
xsar clk rst_n cmp rsti rstd top smp cnv hold b7 b6 b5 b4 b3 b2 b1 b0
+ code7 code6 code5 code4 code3 code2 code1 code0 valid vlogic 0 zardi_sar_gates
.include "$ROOT/build/flow/zardi_sar_gates.spice"

* LOADS
* The switch controls drive zardi_drv as in the channel. code and valid go to the reader's
* logic, taken as 10 fF of gate and wiring each.
xdrv rsti rstd top smp cnv hold b7 b6 b5 b4 b3 b2 b1 b0 clk
+ g_rsti gb_rsti g_hold gb_hold g_rstd gb_rstd gb_top g_smp gb_smp
+ g_ref7 gb_ref7 g_ref6 gb_ref6 g_ref5 gb_ref5 g_ref4 gb_ref4
+ g_ref3 gb_ref3 g_ref2 gb_ref2 g_ref1 gb_ref1 g_ref0 gb_ref0
+ gb_zer7 gb_zer6 gb_zer5 gb_zer4 gb_zer3 gb_zer2 gb_zer1 gb_zer0 gb_zerd clkc
+ vdrv 0 zardi_drv
ccode7 code7 0 10f
ccode6 code6 0 10f
ccode5 code5 0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f
cvalid valid 0 10f

.control
set num_threads=1
save vlogic clk i(vlogic) rsti top valid code7 code6 code5 code4 code3 code2 code1 code0
tran 100p 258n
rusage time
meas tran supply find v(vlogic) at=1n
let vh = supply / 2

* POWER
* The first window starts at 100 ns and the first conversion at 155 ns, and from there
* every bit period is the same. The period is taken between clock edges.
meas tran i_logic avg i(vlogic) from=157.5n to=257.5n
let logic_power_uw = -i_logic * supply * 1e6

* FUNCTION
* The code of the first window, valid from 235 ns, follows from the decisions (85 when
* they alternate, 255 with cmp low, 0 with cmp high). A control that never moved, or a
* code that never loaded, means the logic did not run, and its power would read low.
meas tran rsti_rise when v(rsti)=$&vh rise=1 td=157.5n
meas tran top_fall when v(top)=$&vh fall=1 td=157.5n
meas tran valid_rise when v(valid)=$&vh rise=1 td=157.5n
let running = (rsti_rise lt 257.5n) * (top_fall lt 257.5n) * (valid_rise lt 257.5n)
let code = 0
let weight = 128
foreach bit code7 code6 code5 code4 code3 code2 code1 code0
  meas tran v_bit find v($bit) at=240n
  if v_bit gt vh
    let code = code + weight
  end
  let weight = weight / 2
end
echo "logic_running = $&running"
echo "logic_code = $&code"
echo "logic_power_uw = $&logic_power_uw"
.endc
.end
