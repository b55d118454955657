.subckt zardi_intcap outp outn vcmo rst rstb vdd vss

* INTEGRATION CAPACITORS
* Four units a side, each equal to the whole DAC side, placed interdigitated.
xcp1 outp vss cap_cmim w=19.6u l=19.6u
xcp2 outp vss cap_cmim w=19.6u l=19.6u
xcp3 outp vss cap_cmim w=19.6u l=19.6u
xcp4 outp vss cap_cmim w=19.6u l=19.6u
xcn1 outn vss cap_cmim w=19.6u l=19.6u
xcn2 outn vss cap_cmim w=19.6u l=19.6u
xcn3 outn vss cap_cmim w=19.6u l=19.6u
xcn4 outn vss cap_cmim w=19.6u l=19.6u

* DIFFERENTIAL RESET GATE
* The gate shorts outp to outn and leaves the common mode to the CMFB loop. Gates to vcmo would
* blind the CMFB during reset and dump the Gm cell's current mismatch into the vcmo divider.
* Both devices are wide because at ss_cold and 1.08 V they barely conduct at vcmo, and the gate
* must pass the pulse-peak current at release with a residual near 2 % of full scale (about 300 ohm).
* A PMOS well on vcmo would conduct better, but it slows the 85 kohm vcmo divider at start-up.
xnr outp rst outn vss sg13_lv_nmos w=160u l=0.13u ng=32 as=29.1p ad=27.2p ps=214.4u pd=170.9u
xpr outp rstb outn vdd sg13_lv_pmos w=320u l=0.13u ng=64 as=57.9p ad=54.4p ps=425.7u pd=341.8u

* VCMO DECOUPLING
* About 100 fF against the 85 kohm divider in zardi_bias: more would slow the bias at start-up.
xcd vcmo vss cap_cmim w=8u l=8u

* ESTIMATED WIRING
cw1 outp vss 20f
cw2 outn vss 20f
cw3 vcmo vss 10f
.ends zardi_intcap
