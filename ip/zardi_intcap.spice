.subckt zardi_intcap outp outn rst rstb vdd vss

* INTEGRATION CAPACITORS
* Four units a side, placed interdigitated in one array with a ring of dummy units.
xcp1 outp vss cap_cmim w=16.4u l=16.4u
xcp2 outp vss cap_cmim w=16.4u l=16.4u
xcp3 outp vss cap_cmim w=16.4u l=16.4u
xcp4 outp vss cap_cmim w=16.4u l=16.4u
xcn1 outn vss cap_cmim w=16.4u l=16.4u
xcn2 outn vss cap_cmim w=16.4u l=16.4u
xcn3 outn vss cap_cmim w=16.4u l=16.4u
xcn4 outn vss cap_cmim w=16.4u l=16.4u

* DIFFERENTIAL RESET GATE
* The gate shorts outp to outn and leaves the common mode to the CMFB loop. The inputs are
* shorted through the reset, so the gate only has to settle the held voltage in 45 ns and
* carry the Gm cell's offset current. About 1.2 kohm at ss_cold and 1.08 V.
xnr outp rst outn vss sg13_lv_nmos w=40u l=0.13u ng=8 as=8.8p ad=7.6p ps=53.52u pd=43.04u
xpr outp rstb outn vdd sg13_lv_pmos w=80u l=0.13u ng=16 as=16.4p ad=15.2p ps=96.56u pd=86.08u
.ends zardi_intcap
