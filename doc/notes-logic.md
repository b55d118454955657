# SAR control and channel bench: design notes

The SAR control (`rtl/zardi_sar.sv`) runs inside ngspice as a d_cosim instance on Icarus
in the channel bench (`benches/channel.sp`). It reads the comparator through an
adc_bridge and drives the logic-level inputs of zardi_drv through dac_bridges and 1 kohm,
which stands for the output resistance of the logic's drivers. These notes keep the
failures met while bringing the bench up, each with its cause and fix.

## Operating point with the logic in Icarus

- Symptom: the first channel run stopped with "Transient op failed, timestep too small",
  and every node was nan.
- Cause: d_cosim outputs are low during the operating point, because Icarus has not run
  yet. With rsti, rstd and top low, the integrator runs open loop and the DAC's top and
  bottom plates float, so the circuit has no well-posed DC solution.
- Fix: the bench holds rsti, rstd and top high until 0.6 ns through a power-on source
  (the larger of the bridge output and the power-on level). The SAR's own asynchronous
  reset is asserted at 0.3 ns, so it has taken over before the power-on level falls.

## Bridge and cosimulation delays

- Symptom: in a first trial deck every control moved about 2 ns after its clock edge.
- Cause: adc_bridge and d_cosim each default to a 1 ns delay.
- Fix: rise_delay, fall_delay and the d_cosim delay are set to 10 ps. The logic's edges
  then follow the clock crossing by about 90 ps, including the 100 ps bridge edge.

## Run time

- Symptom: a channel run of 1150 ns took 17 minutes at tt.
- Cause: the print step of 20 ps also bounded the internal step, and ngspice lowers the
  truncation-error tolerance (trtol) from 7 to 1 whenever XSPICE devices are present.
- Fix: the step bound is 500 ps and `.options xtrtol=7` restores the usual tolerance.
  On the first 200 ns at tt this took the run from 175 s to 50 s. Keeping reltol at 1e-4
  was preferred over a further 25 % from reltol 1e-3.

## Post script reading the wrong folder

- Symptom: the post script found no table although the deck had written it.
- Cause: a post script starts in the project root, not in the run folder.
- Fix: the script reads `$SIGNOFF_DIR/channel.txt`.

## Test-pin select moving during a window

- Symptom: in the first range run, a window at 1.5 x full scale held 426 mV but read
  code 115. In the test-pin window the integrator, which should have held zero, held
  51 mV.
- Cause: tsel is a static pin, so zardi_dac decodes it with minimum inverters into wide
  select switches, which take about 20 ns to change over. While they do, the test pin
  and the integrator outputs are joined through the bus. The bench had dropped tsel at
  137 ns of the test-pin period, so the next window's DAC sampled the bus at 180 mV,
  still on its way from the test pin to the integrator. Code 115 is right for 180 mV.
- Fix: the bench treats the window after the test pin as lost and starts the range
  windows one period later. The test-pin window itself is unaffected, because the DAC
  samples the test pin and the integrator is reset before the next window. The DAC's
  tsel decode has since been made stronger, and the bench keeps the unused window as a
  margin.

## Time reversal in the Icarus shim

- Symptom: after the blocks were updated, every channel run printed "Error: time
  reversal (2.68e-10->2.656e-10) in Icarus Shim VPI!" once, near 0.27 ns, and signoff
  voided the run although the table was complete.
- Cause: the clock rose at 0 ns, before the SAR's reset at 0.3 ns, so its outputs went
  unknown and then settled at the reset. ngspice took back 2.4 ps of the step in which
  this happened, after Icarus had already run to its end. The shim allows a take-back of
  one Icarus time step only, which was 1 ps.
- Fix: the clock's first rising edge is now at 10 ns, and zardi_sar's time precision is
  10 ps. A 30 ns run and the full channel run show no such message.
