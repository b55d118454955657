.subckt zardi_cmfb outp outn vcmo vcmfb bias vbpc vicm vdd vss

* SPLIT TAILS
* Each tail has a cascode at the input pair's density with its gate on vicm, so the tail sits at the
* Gm cell's tail voltage and the 15:1 current ratio to the Gm tails holds at every corner.
xmtail1 t1 bias vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u ; 5 uA each
xmtail2 t2 bias vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xmtail3 t3 bias vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xmtail4 t4 bias vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xmcas1 s1 vicm t1 vss sg13_lv_nmos w=8u l=0.35u ng=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xmcas2 s2 vicm t2 vss sg13_lv_nmos w=8u l=0.35u ng=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xmcas3 s3 vicm t3 vss sg13_lv_nmos w=8u l=0.35u ng=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xmcas4 s4 vicm t4 vss sg13_lv_nmos w=8u l=0.35u ng=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u

* DIFFERENCE PAIRS
* 210 kohm between the split tails keeps each pair linear beyond 200 mV at 5 uA a side, and
* sets the CM loop's gain low enough for its pole at the PMOS sources' gates.
xmsense1 dump outp s1 vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmref1 vcmfb vcmo s2 vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrdeg1 s1 s2 vss rppd w=0.5u l=400u
xmsense2 dump outn s3 vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmref2 vcmfb vcmo s4 vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrdeg2 s3 s4 vss rppd w=0.5u l=400u

* LOADS
* Each load is a source under its own drain's control, with a cascode whose gate sits at vbpc. The
* cascode holds the source's vds near that of the PMOS sources in the Gm cell (about 0.2 V), so the
* 7.27:1 mirror into the Gm cell holds at every corner and the CM offset stays small.
xmdiode cd vcmfb vdd vdd sg13_lv_pmos w=16.5u l=1.2u ng=2 as=4.37p ad=3.14p ps=26.8u pd=17.3u ; 1/7.27 of each Gm source, trimmed for zero CM offset at tt
xmdcas vcmfb vbpc cd vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=8.6p ad=7.6p ps=48.6u pd=43.8u
xmdump cdump dump vdd vdd sg13_lv_pmos w=16.5u l=1.2u ng=2 as=4.37p ad=3.14p ps=26.8u pd=17.3u
xmdumpcas dump vbpc cdump vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=8.6p ad=7.6p ps=48.6u pd=43.8u
.ends zardi_cmfb
