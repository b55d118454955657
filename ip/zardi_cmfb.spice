.subckt zardi_cmfb outp outn vcmo vcmfb bias vdd vss

* SPLIT TAILS
xmtail1 s1 bias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA each
xmtail2 s2 bias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtail3 s3 bias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtail4 s4 bias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* DIFFERENCE PAIRS
* 70 kohm between the split tails keeps each pair linear to 200 mV at 5 uA a side.
xmsense1 dump outp s1 vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmref1 vcmfb vcmo s2 vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrdeg1 s1 s2 vss rppd w=0.5u l=135u
xmsense2 dump outn s3 vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmref2 vcmfb vcmo s4 vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrdeg2 s3 s4 vss rppd w=0.5u l=135u

* LOADS
* The diode at vcmfb is 2 of the 10 fingers of each PMOS source in the Gm cell; the sense side gets an equal diode
* so that both drains sit at the same level.
xmdiode vcmfb vcmfb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
xmdump dump dump vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u

* ESTIMATED WIRING
cw1 s1 vss 1f
cw2 s2 vss 1f
cw3 s3 vss 1f
cw4 s4 vss 1f
cw5 dump vss 2f
cw6 vcmfb vss 3f
.ends zardi_cmfb
