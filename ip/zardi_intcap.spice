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

* RESET GATES TO VCMO
xnrp outp rst vcmo vss sg13_lv_nmos w=20u l=0.13u ng=4 as=4.2p ad=3.4p ps=31.68u pd=21.36u
xprp outp rstb vcmo vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=7.9p ad=6.8p ps=58.72u pd=42.72u
xnrn outn rst vcmo vss sg13_lv_nmos w=20u l=0.13u ng=4 as=4.2p ad=3.4p ps=31.68u pd=21.36u
xprn outn rstb vcmo vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=7.9p ad=6.8p ps=58.72u pd=42.72u

* ESTIMATED WIRING
cw1 outp vss 20f
cw2 outn vss 20f
cw3 vcmo vss 10f
.ends zardi_intcap
