* BIAS
xbias ibias vicm vrn vrp vcmo vbp vbpc vdd 0 zardi_bias

* SQUARER MODEL
* The squarer's common mode follows vicm, as its own loop does in the receiver.
ecm incm 0 vicm 0 1
ep srcp incm vdiff 0 0.5
en srcn incm vdiff 0 -0.5
rsp srcp inp 2k
csp inp 0 100f
rsn srcn inn 2k
csn inn 0 100f

* DAC JOINED
* Input switches closed (dacjoin = 1), DAC reset open, top plates on vcm, every bottom plate
* on the bus. With dacjoin = 0 the input switches are open and the core sees C_int alone.
.param dacjoin=1
esmp smp0 0 vdd 0 {dacjoin}
rsmp smp0 smp 100
esmpb smpb0 0 vdd 0 {1-dacjoin}
rsmpb smpb0 smpb 100
ehi hi0 0 vdd 0 1
rhi hi0 hi 100
vlo lo0 0 0
rlo lo0 lo 100
rat vcm at 1k
xdac outp outn at at lo topp topn vrefp vrefn vcm vcmo smp smpb lo hi lo
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ hi hi hi hi hi hi hi hi hi vdd 0 zardi_dac
